* generated_width.ctl  widths at listed LETs, one block a row
* ---------------------------------------------------------------------------
set points = 0
{{rows}}
echo "@ws end points=$points"

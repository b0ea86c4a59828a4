* plot_memory.sp  transient plots accumulate until destroy all
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells.sp
.temp 25

vsupply vdd 0 1.2
vinput  a   0 pulse(0 1.2 100p 20p 20p 300p 1n)
xdut    y a vdd 0 sg13g2_inv_1

.control
foreach step 1 2 3
  tran 1p 200p
  foreach name $plots
    echo "@ws plot step=tran$step current=$curplot name=$name"
  end
end

destroy all
foreach name $plots
  echo "@ws plot step=destroy current=$curplot name=$name"
end

tran 1p 200p
foreach name $plots
  echo "@ws plot step=fresh current=$curplot name=$name"
end
.endc

.end

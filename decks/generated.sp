* generated.sp  bias-dependent strike on {{title}}
* ---------------------------------------------------------------------------
* Rendered by wavestrike.measure.generated; one session sweeps every point.

.lib cornerMOSlv.lib mos_tt
{{includes}}

.param vdd=1.2 cl=2e-15 let=0 drain=1 rclamp=1e12 clampv=0
.param taur={{tau_rise}} tauf={{tau_fall}}
.param qlet={{charge_per_let}} depth={{collection_depth}}
.param cres={{reservoir_cap}} rd={{drain_res}} vlim={{junction_limit}}
.temp 25

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
{{fixture}}
cload y 0 {cl}

* Restoring current estimate: y is clamped through rclamp = 1 ohm for one op.
rclamp y clamp {rclamp}
vclamp clamp 0 {clampv}

* ---------------------------------------------------------------------------
* Bias-dependent current model
* ---------------------------------------------------------------------------
* The deposited charge, qlet * depth * let coulombs, fills the reservoir res.
* res gives it up to y at v(res)/rd, throttled by tanh(junction bias / vlim),
* and bdrain takes the same current out of res, so delivered equals deposited.
* drain = 1 is the n-drain (y high, junction y to ground); drain = -1 the
* p-drain (y low, junction to the n-well at vdd).
bdeposit 0 res i = {qlet*depth*let/(tauf-taur)} * (exp(-time/{tauf}) - exp(-time/{taur}))
cres res 0 {cres}
rres res 0 1e12
bnode_n y 0 i = {(1+drain)/2} * v(res) / {rd} * tanh(v(y) / {vlim})
bnode_p vdd y i = {(1-drain)/2} * v(res) / {rd} * tanh((v(vdd) - v(y)) / {vlim})
bdrain res 0 i = v(res) / {rd} * ({(1+drain)/2} * tanh(v(y) / {vlim}) + {(1-drain)/2} * tanh((v(vdd) - v(y)) / {vlim}))

.save v(y) v(res) v(clamp) @bnode_n[i] @bnode_p[i]

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
.control
{{sweep}}
.endc

.end

* prstk_aoi21_1 going to sleep at its standby vector, then held for 100 ms
.include "@HEADER@"
.include "@NETLIST@"

* Supply currents of a tenth of a pA need an absolute tolerance far below the default 1 pA.
.option abstol=1e-18 reltol=1e-4

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va1 a1 0 @A1@
va2 a2 0 @A2@
vb1 b1 0 @B1@
vsleep sleep 0 pwl(0 0 1n 0 1.1n {vdd})
xcell a1 a2 b1 sleep vgnd vnb vpb vpwr y prstk_aoi21_1

* The inner nodes of the stack settle over tens of ms at tt, so the mean is taken over the last half.
.control
tran 10u 100m
meas tran q_ivpwr avg i(vvpwr) from=50m to=100m
meas tran q_ivpb avg i(vvpb) from=50m to=100m
meas tran q_vvpwr avg v(vpwr) from=50m to=100m
meas tran q_vvpb avg v(vpb) from=50m to=100m
meas tran q_vy avg v(y) from=50m to=100m
let mean_ivpwr = q_ivpwr
print mean_ivpwr
let mean_ivpb = q_ivpb
print mean_ivpb
let mean_vvpwr = q_vvpwr
print mean_vvpwr
let mean_vvpb = q_vvpb
print mean_vvpb
let mean_vy = q_vy
print mean_vy
.endc
.end

* SLEEP_B driver, switching pfet over an always-on pfet, asleep at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 25

* the driver as prstk-stack writes it, every W 0.42 um
XPSW sb_mid SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPON SLEEP_B VGND sb_mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNDRV SLEEP_B SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* asleep, SLEEP at VDD
vvpwr VPWR 0 1.8
vvpb VPB 0 1.8
vvgnd VGND 0 0
vvnb VNB 0 0
vsleep SLEEP 0 1.8

.control
op
let leak_pw = -1e12 * 1.8 * (i(vvpwr) + i(vvpb))
let sunk_pw = 1e12 * 1.8 * (i(vvgnd) + i(vvnb))
let v_sleep_b = v(SLEEP_B)
print leak_pw
print sunk_pw
print v_sleep_b
let v_sb_mid = v(sb_mid)
print v_sb_mid
.endc
.end

* Deck for review case 1 (R2-1): two prstk_pri2_1 stages in a chain, asleep. Run: OMP_NUM_THREADS=1 ngspice -b case1_pri2_chain.sp (PDK_ROOT set)
*
* Schematic level, no parasitics, no ad/as/pd/ps. tt, 25 C, 1.80 V, gmin 1e-15, models section tt.
* Each stage is prstk_pri2_1 as static CMOS, built for the vector REQ=1 BLKI=0 that the case assumes:
*   RN   = !REQ             inverter, rests at 0; no sleep device in this deck
*   GNT  = !(RN | BLKI)     = REQ & !BLKI, NOR2, rests at 1: sleep nfet footer at the rail end
*   OB   = !(REQ | BLKI)    NOR2, rests at 0; no sleep device in this deck
*   BLKO = !OB              = REQ | BLKI, inverter, rests at 1: sleep nfet footer at the rail end
* nfet_01v8 W 0.65 L 0.15, pfet_01v8_hvt W 1.0 L 0.15; footers nfet_01v8 W 0.65 L 0.15, gate SLEEP_B.
* Chain: stage 0 BLKI tied to VGND; stage 1 BLKI = stage 0 BLKO; stage 1 BLKO unloaded.
* First, awake (SLEEP_B = 1.8 V), a .op per pattern: the deck's logic.
* Then asleep (SLEEP_B = 0), per pattern REQ0 REQ1 = 10, 00, 11, 01: a .op, then a current
* source into one output at a time at -10, -1, +1, +10 pA, a .op each; dV/dI from the -1 and +1 pA
* points. A driven output moves by nanovolts (dV/dI about 1e4 ohm); an undriven one (no channel
* path to either rail) follows the current past both rails, held only by the junctions.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options gmin=1e-15
.temp 25

.subckt pri2 REQ BLKI SLEEP_B GNT BLKO VGND VNB VPB VPWR
* RN = !REQ
XRNp RN REQ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRNn RN REQ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* GNT = !(RN | BLKI), footer at the rail end
XG1p PG RN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XG2p GNT BLKI PG VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XG1n GNT RN FG VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XG2n GNT BLKI FG VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGsl FG SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* OB = !(REQ | BLKI)
XO1p PO REQ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XO2p OB BLKI PO VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XO1n OB REQ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XO2n OB BLKI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* BLKO = !OB, footer at the rail end
XBp BLKO OB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XBn BLKO OB FB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBsl FB SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends pri2

VPWR vpwr 0 1.8
VSLB slpb 0 0
VREQ0 req0 0 1.8
VREQ1 req1 0 0
X0 req0 0 slpb gnt0 blko0 0 0 vpwr vpwr pri2
X1 req1 blko0 slpb gnt1 blko1 0 0 vpwr vpwr pri2

* probe current sources, into each output (0 A unless swept)
Ipgnt0 0 gnt0 0
Ipblko0 0 blko0 0
Ipgnt1 0 gnt1 0
Ipblko1 0 blko1 0

.control
set noaskquit
* patterns REQ0 REQ1 = 10 00 11 01; probe currents -10 -1 +1 +10 pA into one output at a time
let preq0 = 0*vector(4)
let preq1 = 0*vector(4)
let preq0[0] = 1
let preq0[2] = 1
let preq1[2] = 1
let preq1[3] = 1
let iprobe = 0*vector(4)
let iprobe[0] = -10e-12
let iprobe[1] = -1e-12
let iprobe[2] = 1e-12
let iprobe[3] = 10e-12
let vout = 0*vector(4)
let vswp = 0*vector(4)
let rnd = 0*vector(4)
let vlo = 0*vector(4)
let vhi = 0*vector(4)
* awake first (SLEEP_B = 1.8 V): the logic of the deck itself
alter VSLB dc = 1.8
let kpat = 0
while kpat < 4
  let vreq = preq0[kpat]*1.8
  alter VREQ0 dc = $&vreq
  let vreq = preq1[kpat]*1.8
  alter VREQ1 dc = $&vreq
  op
  let const.vout[0] = v(gnt0)
  let const.vout[1] = v(blko0)
  let const.vout[2] = v(gnt1)
  let const.vout[3] = v(blko1)
  destroy all
  let pa = preq0[kpat]
  let pb = preq1[kpat]
  let oa = vout[0]
  let ob = vout[1]
  let oc = vout[2]
  let od = vout[3]
  echo "awake  REQ0 REQ1 = $&pa $&pb  .op V(gnt0 blko0 gnt1 blko1) = $&oa $&ob $&oc $&od"
  let kpat = kpat + 1
end
* asleep (SLEEP_B = 0)
alter VSLB dc = 0
let kpat = 0
let jcur = 0
let nnode = 0
let vreq = 0
let xcur = 0
while kpat < 4
  let vreq = preq0[kpat]*1.8
  alter VREQ0 dc = $&vreq
  let vreq = preq1[kpat]*1.8
  alter VREQ1 dc = $&vreq
  op
  let const.vout[0] = v(gnt0)
  let const.vout[1] = v(blko0)
  let const.vout[2] = v(gnt1)
  let const.vout[3] = v(blko1)
  destroy all
  let nnode = 0
  foreach nd gnt0 blko0 gnt1 blko1
    let jcur = 0
    while jcur < 4
      let xcur = iprobe[jcur]
      alter ip$nd dc = $&xcur
      op
      let const.vswp[const.jcur] = v($nd)
      destroy all
      let jcur = jcur + 1
    end
    alter ip$nd dc = 0
    let rnd[nnode] = (vswp[2] - vswp[1])/2e-12
    let vlo[nnode] = vswp[0]
    let vhi[nnode] = vswp[3]
    let nnode = nnode + 1
  end
  let pa = preq0[kpat]
  let pb = preq1[kpat]
  let oa = vout[0]
  let ob = vout[1]
  let oc = vout[2]
  let od = vout[3]
  let ra = rnd[0]
  let rb = rnd[1]
  let rc = rnd[2]
  let rd = rnd[3]
  let la = vlo[0]
  let lb = vlo[1]
  let lc = vlo[2]
  let ld = vlo[3]
  let ha = vhi[0]
  let hb = vhi[1]
  let hc = vhi[2]
  let hd = vhi[3]
  echo "asleep REQ0 REQ1 = $&pa $&pb  .op V(gnt0 blko0 gnt1 blko1) = $&oa $&ob $&oc $&od"
  echo "   dV/dI at 0 (ohm) = $&ra $&rb $&rc $&rd"
  echo "   V at -10 pA = $&la $&lb $&lc $&ld ; V at +10 pA = $&ha $&hb $&hc $&hd"
  let kpat = kpat + 1
end
.endc
.end

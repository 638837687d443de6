sylrx loop: TIA local loop broken at both M1 gates
.include $ROOT/spice/la.spice
.include $ROOT/benches/photodiode.inc

* 20 uA into ibias from a source with a 1 Mohm shunt
iref vdd ibias dc 20u
rref vdd ibias 1meg

vdd vdd 0 {vdd}
iph vdd pd dc 0

* RX_CORE WITH THE M1 GATES BROKEN
xbias ibias nb pb pc vg3 nbg vdd 0 bias
xactive ina outa aa ba ga nb vg3 vdd 0 tia_half
xreplica inr outr ar br gr nb vg3 vdd 0 tia_half
xpair ba br aa ar nb vdd 0 tia_xpair
xdac ina inr 0 0 0 0 0 0 0 0 pb pc vdd 0 dac
xcrep inr vdd sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4 m=4
xla outa outr lap lan nbg vdd 0 la
xbuf lap lan bufp bufn nbg vdd 0 cml_buf
xconv bufp bufn dout nbg vdd 0 cml2cmos
cdout dout 0 10f

* Each gate follows its own b at DC through lbreak and takes the test signal through cbreak
lbreaka ba ga 1e6
lbreakr br gr 1e6
cbreaka ta ga 1
cbreakr tr gr 1
vta ta 0 dc 0 ac 0.5
vtr tr 0 dc 0 ac 0.5 180

* b keeps its M1 gate load: a copy of M1 (keep its size equal to tia_half's) whose source is
* held at its own half's input level
xloada vdd ba sa 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xloadr vdd br sr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vsa sa 0 0.35
vsr sr 0 0.35

.ac dec 40 1e5 2e10

.control
save v(ba) v(br) v(ga) v(gr) v(ina) v(inr)
op
let ina_level = v(ina)
let inr_level = v(inr)
alter vsa dc = ina_level
alter vsr dc = inr_level

* DIFFERENTIAL LOOP
run
let ld = -(v(ba) - v(br)) / (v(ga) - v(gr))
let ld_db = db(ld)
let ld_deg = 180 / pi * cph(ld)
meas ac gain_db find ld_db at=1e6
meas ac fu_diff when ld_db=0 fall=1
meas ac phase_diff find ld_deg at=$&fu_diff
let pm_diff = 180 + phase_diff
set gain_db = "$&gain_db"
let fu_diff_mhz = fu_diff / 1e6
set fu_diff = "$&fu_diff_mhz"
set pm_diff = "$&pm_diff"

* COMMON-MODE LOOP
alter vtr acphase = 0
run
let lc = -(v(ba) + v(br)) / (v(ga) + v(gr))
let lc_db = db(lc)
let lc_deg = 180 / pi * cph(lc)
meas ac gain_cm_db find lc_db at=1e6
meas ac fu_cm when lc_db=0 fall=1
meas ac phase_cm find lc_deg at=$&fu_cm
let pm_cm = 180 + phase_cm

let pm_deg = pm_cm
if pm_cm > $pm_diff
  let pm_deg = $pm_diff
end
echo "gain_db = $gain_db"
echo "gain_cm_db = $&gain_cm_db"
echo "fu_diff_mhz = $fu_diff"
let fu_cm_mhz = fu_cm / 1e6
echo "fu_cm_mhz = $&fu_cm_mhz"
echo "pm_diff_deg = $pm_diff"
echo "pm_cm_deg = $&pm_cm"
echo "pm_deg = $&pm_deg"
.endc
.end

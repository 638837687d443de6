* LOOP GAIN AND MARGINS
* Needs the break of loop.sp: test sources vta and vtr into ga and gr, returns on ba and br,
* and the load copies' sources vsa and vsr, set here to the input levels.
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
echo "fu_diff_mhz = $fu_diff"
let fu_cm_mhz = fu_cm / 1e6
echo "fu_cm_mhz = $&fu_cm_mhz"
echo "pm_diff_deg = $pm_diff"
echo "pm_cm_deg = $&pm_cm"
echo "pm_deg = $&pm_deg"
.endc

sylrx startup: supply ramps with kicks and a forced start, then a 10 uA step
.include $ROOT/spice/la.spice
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc

.param tramp=100u v0=0 i0=0 ka=0 kr=0 tkick=60u
.param tstep={tramp + 2.5u}

* SUPPLY AND REFERENCE
* The reference comes up with the supply. vchain only measures the current of the LA, the
* CML buffer and cml2cmos, whose tails all come from the constant-gm cell.
vsupply vdd 0 pwl(0 {v0} {tramp} {vdd})
vchain vdd vdd_chain 0
iref ref_in 0 pwl(0 {i0} {tramp} 20u)
xref ibias ref_in vdd reference

* LIGHT
* After the ramp and the latch sample, a 10 uA step with a 100 ps edge is read at the TIA.
* The chain limits at 10 uA, so a 1 uA step 200 ns later is read at the CML buffer.
iph vdd pd pwl(0 0 {tstep} 0 {tstep + 100p} 10u {tstep + 100n} 10u {tstep + 100.1n} 0
+ {tstep + 200n} 0 {tstep + 200.1n} 1u) ac 1

* RX_CORE AND CHAIN
xbias ibias nb pb pc vg3 nbg vdd 0 bias
xcore ina inr outa outr ba br ba br 0 0 0 0 0 0 0 0 nb pb pc vg3 vdd 0 rx_core
xla outa outr lap lan nbg vdd_chain 0 la
xbuf lap lan bufp bufn nbg vdd_chain 0 cml_buf
xconv bufp bufn dout nbg vdd_chain 0 cml2cmos
cdout dout 0 10f

* KICKS
ikicka 0 ba pulse(0 {ka} {tkick} 1n 1n 20n 1)
ikickr 0 br pulse(0 {kr} {tkick} 1n 1n 20n 1)

* FORCED START
* These set b = vdd on both halves in the run with uic, where every other node starts at 0 V;
* otherwise they are open
cforceba ba 0 1a ic={vdd}
cforcebr br 0 1a ic={vdd}

vlevel level 0 {vdd}

* Trapezoidal integration rings on the slow pole of the tails' bias line at 10 ns steps, and leaves
* millivolts on the chain ahead of its 1 uA step, so the runs integrate by Gear.
.options method=gear

.control
save v(xcore.aa) v(xcore.ar) v(ba) v(br) v(outa) v(outr) v(bufp) v(bufn) i(vchain) v(level)

* SMALL-SIGNAL GAIN AND OPERATING CURRENT
op
let supply = v(level)
set supply = "$&supply"
alterparam v0 = $supply
alterparam i0 = 20u
reset
ac dec 10 1e5 1e7
let tia_mag = mag(v(outa) - v(outr))
let chain_mag = mag(v(bufp) - v(bufn))
meas ac tia_ac find tia_mag at=1e6
meas ac chain_ac find chain_mag at=1e6
set tia_ac = "$&tia_ac"
set chain_ac = "$&chain_ac"
op
let chain_op = -i(vchain)
set chain_op = "$&chain_op"

* RUNS
* Run 1 is the slow ramp without a kick that the others are compared with; run 9 starts from
* b = vdd on both halves with the supply up. Each run's TIA nodes 2 us after the
* ramp, its step ratios and its chain current against the operating point are printed.
set ramps = ( 100u 1u 1u 1u 1u 1u 100u 100u 1n )
set kicka = ( 0 0 200u -200u 200u -200u 200u 200u 0 )
set kickr = ( 0 0 -200u 200u 200u -200u -200u 200u 0 )
set run = 1
while $run <= 9
  set ramp = $ramps[$run]
  let kick_time = $ramp * 0.6
  let tsample = $ramp + 2u
  let tbefore = $ramp + 2.499u
  let tafter = $ramp + 2.59u
  let tbefore_chain = $ramp + 2.699u
  let tafter_chain = $ramp + 2.79u
  let tstop = $ramp + 2.8u
  set kick_time = "$&kick_time"
  set tsample = "$&tsample"
  set tbefore = "$&tbefore"
  set tafter = "$&tafter"
  set tbefore_chain = "$&tbefore_chain"
  set tafter_chain = "$&tafter_chain"
  set tstop = "$&tstop"
  alterparam tramp = $ramp
  alterparam ka = $kicka[$run]
  alterparam kr = $kickr[$run]
  alterparam tkick = $kick_time
  if $run = 9
    alterparam v0 = $supply
    alterparam i0 = 20u
  else
    alterparam v0 = 0
    alterparam i0 = 0
  end
  reset
  if $run = 9
    tran 10n $tstop uic
  else
    tran 10n $tstop
  end
  let tia_diff = v(outa) - v(outr)
  let chain_diff = v(bufp) - v(bufn)
  meas tran run_aa find v(xcore.aa) at=$tsample
  meas tran run_ar find v(xcore.ar) at=$tsample
  meas tran run_ba find v(ba) at=$tsample
  meas tran run_br find v(br) at=$tsample
  meas tran run_outa find v(outa) at=$tsample
  meas tran run_outr find v(outr) at=$tsample
  meas tran before_tia find tia_diff at=$tbefore
  meas tran after_tia find tia_diff at=$tafter
  meas tran before_chain find chain_diff at=$tbefore_chain
  meas tran after_chain find chain_diff at=$tafter_chain
  meas tran chain_ramp find i(vchain) at=$tsample
  let tia_step = (after_tia - before_tia) / 10u / $tia_ac
  let chain_step = (after_chain - before_chain) / 1u / $chain_ac
  let chain_current = -chain_ramp / $chain_op
  echo "startup run $run aa $&run_aa ar $&run_ar ba $&run_ba br $&run_br outa $&run_outa outr $&run_outr tia_step $&tia_step chain_step $&chain_step chain_current $&chain_current"
  let next = $run + 1
  set run = "$&next"
end

* benches/startup_post.py compares the runs from these lines and prints the figures
.endc
.end

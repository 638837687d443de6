trim DAC static currents, leakage and supply current

* SUPPLIES
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}

* BIAS REPLICAS
Xpb pb pb vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=12.8 nf=1 m=20
Ipb pb 0 10u
Rpb pb 0 1meg
Xpc pc pc vbias vbias sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 nf=1
Ipc pc 0 10u
Rpc pc 0 1meg

* INPUTS HELD
Vina ina_hold 0 0.30
Rina ina_hold ina 10
Vinr inr_hold 0 0.45
Rinr inr_hold inr 10

* CODE
Vsign sign 0 0
Vm5 m5 0 0
Vm4 m4 0 0
Vm3 m3 0 0
Vm2 m2 0 0
Vm1 m1 0 0
Vm0 m0 0 0
Vhalf half 0 0

Xdac ina inr sign m5 m4 m3 m2 m1 m0 half pb pc vdd 0 dac

.op

.control
save i(vina) i(vinr) i(vdd) v(vdd) v(pb) v(pc) v(xdac.bus) v(xdac.drain0) v(xdac.drain1) v(xdac.drain2) v(xdac.drain3) v(xdac.drain4) v(xdac.drain5)
+ v(xdac.out0) v(xdac.out1) v(xdac.out2) v(xdac.out3) v(xdac.out4) v(xdac.out5)
run
let level = v(pb)
echo "pb_v = $&level"
let level = v(pc)
echo "pc_v = $&level"
set high = "$&v(vdd)"
set leak = 0
set unit_margin = 10
set cascode_margin = 10

* EVERY BIT INTO EACH INPUT AT BOTH LEVELS
foreach level 1 2
  if $level = 1
    alter vina dc = 0.30
    alter vinr dc = 0.45
    set name_level = v030
  else
    alter vina dc = 0.45
    alter vinr dc = 0.30
    set name_level = v045
  end
  foreach side 1 0
    if $side = 1
      alter vsign dc = $high
      set name_side = ina
    else
      alter vsign dc = 0
      set name_side = inr
    end
    foreach bit 0 1 2 3 4 5 6
      foreach other 0 1 2 3 4 5
        if $bit = 6
          alter vm$other dc = $high
        else
          alter vm$other dc = 0
        end
      end
      if $bit = 6
        set name_bit = fs
      else
        alter vm$bit dc = $high
        set name_bit = bit$bit
      end
      run
      if $side = 1
        let selected = i(vina) * 1e6
        let unselected = abs(i(vinr)) * 1e9
      else
        let selected = i(vinr) * 1e6
        let unselected = abs(i(vina)) * 1e9
      end
      let worst = $leak
      if unselected > worst
        set leak = "$&unselected"
      end
      if $bit = 6
        foreach other 0 1 2 3 4 5
          let margin = v(vdd) - v(xdac.drain$other)
          let worst = $unit_margin
          if margin < worst
            set unit_margin = "$&margin"
          end
          let margin = v(xdac.drain$other) - v(xdac.out$other)
          let worst = $cascode_margin
          if margin < worst
            set cascode_margin = "$&margin"
          end
        end
        let supply = -i(vdd) * 1e6
        set idd = "$&supply"
      end
      echo "{$name_side}_{$name_bit}_{$name_level}_ua = $&selected"
    end
    set full_{$side}_{$level} = "$&selected"
  end

  foreach other 0 1 2 3 4 5
    alter vm$other dc = 0
  end
  alter vsign dc = 0
  alter vhalf dc = $high
  run
  let selected = i(vina) * 1e6
  echo "half_{$name_level}_ua = $&selected"
  alter vhalf dc = 0
end

* MSB TRANSITION
alter vina dc = 0.30
alter vinr dc = 0.45
foreach side 1 0
  if $side = 1
    alter vsign dc = $high
    set name_side = ina
  else
    alter vsign dc = 0
    set name_side = inr
  end
  foreach other 0 1 2 3 4
    alter vm$other dc = $high
  end
  alter vm5 dc = 0
  run
  if $side = 1
    set current31 = "$&i(vina)"
  else
    set current31 = "$&i(vinr)"
  end
  foreach other 0 1 2 3 4
    alter vm$other dc = 0
  end
  alter vm5 dc = $high
  run
  if $side = 1
    set current32 = "$&i(vina)"
  else
    set current32 = "$&i(vinr)"
  end
  foreach other 0 1 2 3 4
    alter vm$other dc = $high
  end
  run
  if $side = 1
    let lsb = i(vina) / 63 * 1e6
  else
    let lsb = i(vinr) / 63 * 1e6
  end
  let dnl = ($current32 - $current31) * 1e6 / lsb - 1
  set lsb_value = "$&lsb"
  echo "{$name_side}_dnl_msb_lsb = $&dnl"
  foreach other 1 2 3 4 5
    alter vm$other dc = 0
  end
  run
  if $side = 1
    let error = 100 * (i(vina) * 1e6 / $lsb_value - 1)
  else
    let error = 100 * (i(vinr) * 1e6 / $lsb_value - 1)
  end
  echo "{$name_side}_unit_error_pct = $&error"
  echo "{$name_side}_lsb_ua = $lsb_value"
end
echo "idd_ua = $idd"
let shift = 100 * max(abs($full_1_1 - $full_1_2) / $full_1_1, abs($full_0_1 - $full_0_2) / $full_0_1)
echo "fs_shift_pct = $&shift"
echo "leak_na = $leak"
echo "vsd_unit_min = $unit_margin"
echo "vsd_cascode_min = $cascode_margin"
.endc
.end

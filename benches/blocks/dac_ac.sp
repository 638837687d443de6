trim DAC capacitance at the inputs and at the logic pins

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
Vina ina_hold 0 dc 0.30 ac 0
Rina ina_hold ina 10
Vinr inr_hold 0 dc 0.45 ac 0
Rinr inr_hold inr 10

* CODE
Vsign sign 0 dc 0 ac 0
Vm5 m5 0 0
Vm4 m4 0 0
Vm3 m3 0 0
Vm2 m2 0 0
Vm1 m1 0 0
Vm0 m0 0 dc 0 ac 0
Vhalf half 0 dc 0 ac 0

Xdac ina inr sign m5 m4 m3 m2 m1 m0 half pb pc vdd 0 dac

.csparam supply={vdd}
.ac lin 1 100meg 100meg

.control
save i(vina) i(vinr) i(vm0) i(vsign) i(vhalf)
set high = "$&supply"

* INPUT NODES, FULL SCALE AND ZERO CODE
foreach side 1 0
  if $side = 1
    alter vsign dc = $high
    set name_side = ina
    set name_other = inr
  else
    alter vsign dc = 0
    set name_side = inr
    set name_other = ina
  end
  set selected = 0
  set unselected = 0
  foreach code 0 63
    foreach bit 0 1 2 3 4 5
      if $code = 63
        alter vm$bit dc = $high
      else
        alter vm$bit dc = 0
      end
    end
    foreach node 1 0
      if $node = 1
        alter vina acmag = 1
        alter vinr acmag = 0
        run
        let farad = abs(imag(i(vina))) / (2 * pi * 100e6) * 1e15
      else
        alter vina acmag = 0
        alter vinr acmag = 1
        run
        let farad = abs(imag(i(vinr))) / (2 * pi * 100e6) * 1e15
      end
      if $node = $side
        let worst = $selected
        if farad > worst
          set selected = "$&farad"
        end
      else
        let worst = $unselected
        if farad > worst
          set unselected = "$&farad"
        end
      end
    end
  end
  echo "c_{$name_side}_selected_ff = $selected"
  echo "c_{$name_other}_unselected_ff = $unselected"
end
alter vina acmag = 0
alter vinr acmag = 0

* LOGIC PINS AT BOTH LEVELS
foreach pin m0 sign half
  set largest = 0
  foreach state 0 1
    if $state = 1
      alter v$pin dc = $high
    else
      alter v$pin dc = 0
    end
    alter v$pin acmag = 1
    run
    let farad = abs(imag(i(v$pin))) / (2 * pi * 100e6) * 1e15
    let worst = $largest
    if farad > worst
      set largest = "$&farad"
    end
    alter v$pin acmag = 0
  end
  echo "c_{$pin}_ff = $largest"
end
.endc
.end

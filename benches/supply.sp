arlumo supply steps, brown-outs, slow ramp and loss of vccd
.include ../netlist/arlumo.spice
.include drive.inc
.include static.inc

* SUPPLY SHAPES
* One vddio source takes every case's shape from these parameters: a ramp from 0 to start, then
* three edges, each held until the next. The cases change them with alterparam. pd stays low.
.param ramp=2u start=3.0
.param first=40u first_edge=100n first_level=3.6
.param second=100u second_edge=100n second_level=3.0
.param third=160u third_edge=2u third_level={vdd}
.param vccd_loss=200u
vvddio vddio 0 pwl(0 0 {ramp} {start} {first} {start} {first + first_edge} {first_level}
+ {second} {first_level} {second + second_edge} {second_level}
+ {third} {second_level} {third + third_edge} {third_level} 1 {third_level})
vvccd vccd 0 pwl(0 {vccd} {vccd_loss} {vccd} {vccd_loss + 1u} 0)
vpd pd_in 0 0

* MACRO AND LOADS
xdut vddio vccd 0 vref atest pd code3 code2 code1 code0 sel2 sel1 sel0 arlumo
cvref vref 0 2p
rtester atest 0 10meg
ctester atest 0 100p

.csparam vdd={vdd}
.csparam vccd_loss={vccd_loss}

.control
set num_threads=1
set numdgt=12
save v(vref) v(xdut.vreg) v(vddio) v(vccd) i(vvddio)

* A failed measure keeps the value its name held, so each one starts from an impossible value
* and is checked after. The running value at vdd passes from the steps case to the ramp in a
* variable, since vectors stay with their own plot.
set reference = -1

* Cases: 0 steps and the loss of vccd, 1 to 3 brown-outs, 4 the slow ramp
foreach case 0 1 2 3 4

* CASE SETUP
  if $case = 0
    set name = steps
    set finish = 215u
    set largest_step = 50n
  end
  if $case ge 1 & $case le 3
    set name = brownout_2v0
    set depth = 2.0
    if $case = 2
      set name = brownout_2v2
      set depth = 2.2
    end
    if $case = 3
      set name = brownout_2v6
      set depth = 2.6
    end
    set finish = 122u
    set largest_step = 50n
    alterparam ramp=2u
    alterparam start=3.3
    alterparam first=40u
    alterparam first_edge=1u
    alterparam first_level=$depth
    alterparam second=61u
    alterparam second_edge=1u
    alterparam second_level=3.3
    alterparam third=0.5
    alterparam third_level=3.3
    alterparam vccd_loss=1
    reset
  end
  if $case = 4
    set name = ramp
    set finish = 10.06m
    set largest_step = 1u
    alterparam ramp=10m
    alterparam start=$&vdd
    alterparam first=20m
    alterparam second=21m
    alterparam third=22m
    alterparam vccd_loss=1
    reset
  end
  tran 10n $finish 0 $largest_step

* Each event is a window from start to stop. vddio must arrive at target in the given
* direction inside it, and vref is timed from that arrival. The lists always hold two entries,
* since a vector of one cannot be indexed.
  if $case = 0
    let events = 2
    compose starts values 40u 100u
    compose stops values 100u 160u
    compose targets values 3.6 3.0
    compose rising values 1 0
  end
  if $case ge 1 & $case le 3
    let events = 1
    compose starts values 40u 0
    compose stops values 122u 0
    compose targets values 3.3 0
    compose rising values 1 0
  end
  if $case = 4
    let events = 1
    compose starts values 0 0
    compose stops values 10.06m 0
    compose targets values $&vdd 0
    compose rising values 1 0
  end

* EVENTS
  let k = 0
  while k lt events
    let begin = starts[k]
    let end_of_record = stops[k]
    let target = targets[k]

* Running value over the 5 us before the event. The ramp has none of its own and takes the one
* that the steps case found at vdd.
    if $case = 4
      let running = $reference
    else
      let running = -1
      let before = begin - 5u
      meas tran running avg v(vref) from=$&before to=$&begin
    end
    if running lt 0.75 | running gt 0.85
      echo "Error: supply: $name, event $&k: vref is $&running V before the event"
    end

    let arrival = -1
    if rising[k] gt 0
      let level = target - 0.01
      meas tran arrival when v(vddio)=$&level rise=1 from=$&begin
    else
      let level = target + 0.01
      meas tran arrival when v(vddio)=$&level fall=1 from=$&begin
    end
    if arrival lt begin | arrival gt end_of_record
      echo "Error: supply: $name, event $&k: vddio never reached $&target V"
    end

    let vreg_peak_v = -10
    let vreg_low_v = -10
    meas tran vreg_peak_v max v(xdut.vreg) from=$&begin to=$&end_of_record
    meas tran vreg_low_v min v(xdut.vreg) from=$&begin to=$&end_of_record
    if vreg_peak_v lt -5 | vreg_low_v lt -5
      echo "Error: supply: $name, event $&k: the vreg measures failed"
    end
    echo "vreg_peak_v = $&vreg_peak_v"

* The steps' target is a move of vreg by less than 0.15 V either way from its level before the
* edge, printed without a row.
    if $case = 0
      let vreg_before = -10
      meas tran vreg_before avg v(xdut.vreg) from=$&before to=$&begin
      if vreg_before lt -5
        echo "Error: supply: $name, event $&k: the vreg level before the event was not found"
      end
      let vreg_rise_v = vreg_peak_v - vreg_before
      let vreg_sag_v = vreg_before - vreg_low_v
      echo "vreg_rise_v = $&vreg_rise_v"
      echo "vreg_sag_v = $&vreg_sag_v"
    end

* RETURN OF VREF
* The return is the last crossing of the 1 mV band after vddio arrived. A vref that is not back
* at the end of the record is given the whole record, which fails the row.
    let settled_from = end_of_record - 5u
    let final = -10
    let deviation = -10
    meas tran final avg v(vref) from=$&settled_from to=$&end_of_record
    let band_error = abs(v(vref) - running)
    meas tran deviation max band_error from=$&arrival to=$&end_of_record
    if final lt -5 | deviation lt -5
      echo "Error: supply: $name, event $&k: the vref measures failed"
    end
    let return_us = 0
    if abs(final - running) gt 1m
      let return_us = 1e6*(end_of_record - arrival)
      echo "supply: $name, event $&k: vref ends at $&final V against $&running V before the event"
    else
      if deviation gt 1m
        let back = -1
        meas tran back when band_error=1m cross=last from=$&arrival to=$&end_of_record
        if back lt arrival
          echo "Error: supply: $name, event $&k: vref left the band and its way back was not found"
        end
        let return_us = 1e6*(back - arrival)
      end
    end
    echo "return_us = $&return_us"
    let k = k + 1
  end

* LOSS OF VCCD
  if $case = 0
    let settled_from = vccd_loss - 5u
    let reference_at_vdd = -1
    meas tran reference_at_vdd avg v(vref) from=$&settled_from to=$&vccd_loss
    if reference_at_vdd lt 0.75 | reference_at_vdd gt 0.85
      echo "Error: supply: vref is $&reference_at_vdd V before vccd falls"
    end
    set reference = $&reference_at_vdd
    let lost = -1
    meas tran lost when v(vccd)=0.1 fall=1 from=$&vccd_loss
    if lost lt vccd_loss
      echo "Error: supply: vccd never fell"
    end
    let reading_from = lost + 10u
    let reading_to = lost + 11u
    let lost_current = 1
    meas tran lost_current avg i(vvddio) from=$&reading_from to=$&reading_to
    if lost_current gt 0.5
      echo "Error: supply: the vddio current measure failed"
    end
    let vccd_lost_na = -1e9*lost_current
    echo "vccd_lost_na = $&vccd_lost_na"
  end
end
.endc
.end

arlumo test pin shift
.include ../netlist/arlumo.spice
.include drive.inc

* TIMING
* pd falls at wake, and slot 0 holds nothing selected until start, so the reference has settled
* for its baseline. Every later slot holds one selection for hold, which covers the mux delay (up
* to 9 us at ss) and vref settling after the node joins (within 3 us).
.param code=8 wake=2u settle=30u hold=16u
.param start={wake + settle}
.csparam start={start}
.csparam hold={hold}
.csparam slots=57

* SELECTION SEQUENCE
* One decimal digit for each slot from slot 1, read left to right. The 56 steps from slot 0 walk
* every ordered pair of the eight selections once (000, 001 ve1, 010 ve2, 011 p2mon, 100 vref,
* 101 vref swapped, 110 r1_top, 111 t1), p2mon to ve1 included, and end with nothing selected.
.param first=102030405060 second=712131415161 third=723242526273 fourth=435363745464
.param fifth=756576700000
* The 0.05 keeps each quotient off a whole number, where floor lost a digit to rounding.
.func selection(k) {k < 1 ? 0 : k < 13 ? floor(first/10**(12 - k) + 0.05) - 10*floor(first/10**(13 - k) + 0.05)
+ : k < 25 ? floor(second/10**(24 - k) + 0.05) - 10*floor(second/10**(25 - k) + 0.05)
+ : k < 37 ? floor(third/10**(36 - k) + 0.05) - 10*floor(third/10**(37 - k) + 0.05)
+ : k < 49 ? floor(fourth/10**(48 - k) + 0.05) - 10*floor(fourth/10**(49 - k) + 0.05)
+ : k < 61 ? floor(fifth/10**(60 - k) + 0.05) - 10*floor(fifth/10**(61 - k) + 0.05) : 0}
.func slot(t) {t < start ? 0 : floor((t - start)/hold) + 1}
.func bit(word, n) {floor(word/2**n) - 2*floor(word/2**(n+1))}

* LOGIC SOURCES
* Each selection bit passes 10 kOhm and 1 pF, about 10 ns edges, before its kit buffer.
vcode3 code3_in 0 {vccd*bit(code, 3)}
vcode2 code2_in 0 {vccd*bit(code, 2)}
vcode1 code1_in 0 {vccd*bit(code, 1)}
vcode0 code0_in 0 {vccd*bit(code, 0)}
bsel2 sel2_step 0 v = {vccd} * bit(selection(slot(time)), 2)
bsel1 sel1_step 0 v = {vccd} * bit(selection(slot(time)), 1)
bsel0 sel0_step 0 v = {vccd} * bit(selection(slot(time)), 0)
rsel2 sel2_step sel2_in 10k
rsel1 sel1_step sel1_in 10k
rsel0 sel0_step sel0_in 10k
csel2 sel2_in 0 1p
csel1 sel1_in 0 1p
csel0 sel0_in 0 1p

* SUPPLIES AND MACRO
vvddio vddio 0 {vdd}
vvccd vccd 0 {vccd}
vpd pd_in 0 pwl(0 {vccd} {wake} {vccd} {wake + 2n} 0)
xdut vddio vccd 0 vref atest pd code3 code2 code1 code0 sel2 sel1 sel0 arlumo
cvref vref 0 2p
rtester atest 0 10meg
ctester atest 0 100p

.control
set num_threads=1
save v(vref) v(atest) v(sel2) v(sel1) v(sel0) v(xdut.xmacro.tin) v(xdut.xmacro.vpre)
+ v(xdut.xmacro.xmux.precharge)
let stop = start + (slots - 1)*hold
tran 20n $&stop 0 100n

* A failed measure keeps the value its name held, so each one starts from an impossible value
* and is checked after.
let broken = 0

* SETTLED LEVEL AT THE END OF EACH SLOT
* The selection of each slot is read back from the drive pins, so the table above is the only
* copy of the sequence.
let level = vector(slots)
let reading = vector(slots)
let chosen = vector(slots)
let k = 0
while k lt slots
  let finish = start + k*hold
  let begin = finish - 2u
  let middle = finish - hold/2
  if k = 0
    let middle = start/2
  end
  let settled = -1
  let pin = -1
  let bit2 = -1
  let bit1 = -1
  let bit0 = -1
  meas tran settled avg v(vref) from=$&begin to=$&finish
  meas tran pin avg v(atest) from=$&begin to=$&finish
  meas tran bit2 find v(sel2) at=$&middle
  meas tran bit1 find v(sel1) at=$&middle
  meas tran bit0 find v(sel0) at=$&middle
  if settled lt 0 | pin lt -0.5 | bit2 lt -0.5 | bit1 lt -0.5 | bit0 lt -0.5
    echo "Error: testpin: slot $&k, a level or selection measure failed"
    let broken = 1
  end
  let level[k] = settled
  let reading[k] = pin
  let chosen[k] = 4*(bit2 gt 0.8) + 2*(bit1 gt 0.8) + (bit0 gt 0.8)
  let k = k + 1
end
let baseline = level[0]

* EVERY ORDERED PAIR
let pairs = vector(64)*0
let k = 1
while k lt slots
  let pair = 8*chosen[k - 1] + chosen[k]
  let pairs[pair] = 1
  let k = k + 1
end
let pairs_checked = 0
foreach from 0 1 2 3 4 5 6 7
  foreach to 0 1 2 3 4 5 6 7
    if $from ne $to
      let pair = 8*$from + $to
      let pairs_checked = pairs_checked + pairs[pair]
    end
  end
end
if pairs_checked lt 56
  echo "Error: testpin: the sequence steps through $&pairs_checked of the 56 ordered pairs of selections"
  let broken = 1
end
print pairs_checked

* PRECHARGE BEFORE EACH MAKE
* A node joins tin where the precharge gate falls. The gate must have been on for the microsecond
* before, and tin must sit at vpre by then, or the node shares charge with whatever tin held. tin
* is read 0.2 us ahead of the fall, because the node gate rises within the same few nanoseconds.
let precharge_mv = -1
let k = 1
while k lt slots
  if chosen[k] gt 0
    let begin = start + (k - 1)*hold - 0.2u
    let finish = start + k*hold
    let made = -1
    let held = -1
    let tin_made = -1
    let vpre_made = -1
    meas tran made when v(xdut.xmacro.xmux.precharge)=0.9 fall=1 from=$&begin to=$&finish
    if made lt 0
      echo "Error: testpin: slot $&k, the selected node never joined tin"
      let broken = 1
    else
      let before = made - 1.2u
      let shortly = made - 0.2u
      meas tran held min v(xdut.xmacro.xmux.precharge) from=$&before to=$&shortly
      meas tran tin_made find v(xdut.xmacro.tin) at=$&shortly
      meas tran vpre_made find v(xdut.xmacro.vpre) at=$&shortly
      let offset = 1000*abs(tin_made - vpre_made)
      if held lt 0 | tin_made lt 0 | vpre_made lt 0
        echo "Error: testpin: slot $&k, a precharge measure failed"
        let broken = 1
      else
        if offset gt precharge_mv
          let precharge_mv = offset
        end
        if held lt 1.35 | offset gt 10
          echo "Error: testpin: slot $&k, tin was not precharged before its node joined (gate $&held V, tin - vpre $&offset mV)"
          let broken = 1
        end
      end
    end
  end
  let k = k + 1
end
if precharge_mv ge 0
  print precharge_mv
end

* BUFFER OFFSET
* Half the difference of the pin with vref and with vref swapped, averaged over their slots
let normal_sum = 0
let normal_count = 0
let swapped_sum = 0
let swapped_count = 0
let k = 1
while k lt slots
  if chosen[k] = 4
    let normal_sum = normal_sum + reading[k] - level[k]
    let normal_count = normal_count + 1
  end
  if chosen[k] = 5
    let swapped_sum = swapped_sum + reading[k] - level[k]
    let swapped_count = swapped_count + 1
  end
  let k = k + 1
end
if normal_count gt 0 & swapped_count gt 0
  let normal_mv = 1000*normal_sum/normal_count
  let swapped_mv = 1000*swapped_sum/swapped_count
  let buffer_offset_mv = (normal_mv - swapped_mv)/2
  echo "testpin: atest - vref is $&normal_mv mV with vref, $&swapped_mv mV with vref swapped"
  print buffer_offset_mv
end

* LARGEST EXCURSION
* Not a limit, since the row judges the settled shift, but it shows how hard each make hits vref.
let highest = -1
let lowest = -1
meas tran highest max v(vref) from=$&start to=$&stop
meas tran lowest min v(vref) from=$&start to=$&stop
if highest lt 0 | lowest lt 0
  echo "Error: testpin: the excursion measures failed"
  let broken = 1
else
  let excursion_mv = 1000*max(highest - baseline, baseline - lowest)
  print excursion_mv
end

* WORST SHIFT FOR EACH NODE
* Each selection is judged over the slots that route it and the slot after each.
if baseline gt 0.75 & baseline lt 0.85 & broken = 0
  foreach code 1 2 3 4 5 6 7
    let worst = -1
    let k = 1
    while k lt slots
      if chosen[k] = $code
        let deviation = abs(level[k] - baseline)
        if deviation gt worst
          let worst = deviation
        end
        if k + 1 lt slots
          let deviation = abs(level[k + 1] - baseline)
          if deviation gt worst
            let worst = deviation
          end
        end
      end
      let k = k + 1
    end
    if worst ge 0
      let shift_mv = 1000*worst
      echo "testpin: selection $code"
      print shift_mv
    else
      echo "Error: testpin: selection $code was never routed"
    end
  end
else
  echo "Error: testpin: the reference is not running or a measure failed (baseline $&baseline V)"
end
.endc
.end

arlumo test pin shift
.include ../netlist/arlumo.spice
.include drive.inc

* TIMING
* Slot 0 holds nothing selected for start, then every slot holds one selection for hold.
.param code=8 start=10u hold=20u
.csparam start={start}
.csparam hold={hold}
.csparam slots=34

* SELECTION SEQUENCE
* One decimal digit for each slot from slot 1, read left to right: every ordered pair of 000,
* 001, 010, 011, 100 and 110 once (p2mon to ve1 included), then vref, vref swapped and nothing.
.param first=301040602313 second=436321416124 third=642620450000
.func selection(k) {k < 1 ? 0 : k < 13 ? floor(first/10**(12 - k)) - 10*floor(first/10**(13 - k))
+ : k < 25 ? floor(second/10**(24 - k)) - 10*floor(second/10**(25 - k))
+ : k < 37 ? floor(third/10**(36 - k)) - 10*floor(third/10**(37 - k)) : 0}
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
vpd pd_in 0 0
xdut vddio vccd 0 vref atest pd code3 code2 code1 code0 sel2 sel1 sel0 arlumo
cvref vref 0 2p
rtester atest 0 10meg
ctester atest 0 100p

* The run starts from the operating point, steered to the running state because the core is
* self-biased, so the level with nothing selected is settled from the first instant.
.nodeset v(xdut.xmacro.kick)=0.56

.control
set num_threads=1
save v(vref) v(sel2) v(sel1) v(sel0)
let stop = start + (slots - 1)*hold
tran 20n $&stop 0 100n

* SETTLED LEVEL AT THE END OF EACH SLOT
* The selection of each slot is read back from the drive pins, so the table above is the only
* copy of the sequence.
let level = vector(slots)
let chosen = vector(slots)
let k = 0
while k lt slots
  let finish = start + k*hold
  let begin = finish - 2u
  let middle = finish - hold/2
  if k = 0
    let middle = start/2
  end
  unlet settled bit2 bit1 bit0
  meas tran settled avg v(vref) from=$&begin to=$&finish
  meas tran bit2 find v(sel2) at=$&middle
  meas tran bit1 find v(sel1) at=$&middle
  meas tran bit0 find v(sel0) at=$&middle
  let level[k] = settled
  let chosen[k] = 4*(bit2 gt 0.8) + 2*(bit1 gt 0.8) + (bit0 gt 0.8)
  let k = k + 1
end
let baseline = level[0]

* WORST SHIFT FOR EACH NODE
* ve1, ve2, p2mon, vref (with its swapped code) and r1_top, each judged over the slots that
* route it and the slot after each.
if baseline gt 0.75 & baseline lt 0.85
  foreach code 1 2 3 4 6
    let worst = -1
    let k = 1
    while k lt slots
      if chosen[k] = $code | ($code = 4 & chosen[k] = 5)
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
      let shift = 1000*worst
      echo "shift_mv = $&shift"
    else
      echo "Error: testpin: selection $code was never routed"
    end
  end
else
  echo "Error: testpin: the reference is not running"
end
.endc
.end

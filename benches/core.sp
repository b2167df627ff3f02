arlumo core alone
.include ../netlist/arlumo_core.spice
.include ../netlist/arlumo_amp.spice

* SUPPLY AND START
* vreg stands for the pre-regulator's rail. The start-up sinks its 10 uA kick from ptat_gate
* while preset is high for 2 us, then holds 0.14 uA, as the start-up block does.
.param vreg=1.8 code=8
.func bit(word, n) {floor(word/2**n) - 2*floor(word/2**(n+1))}
vvreg vreg_source 0 {vreg}
rvreg vreg_source vreg 10
vvddio vddio 0 {vdd}
vpreset preset_in 0 pwl(0 0 0.5u 0 0.52u {vreg} 2.5u {vreg} 2.52u 0)
xdrive_preset preset_in 0 0 vreg vreg preset sky130_fd_sc_hd__buf_2
ikick ptat_gate 0 pwl(0 0 0.5u 0 0.52u 10u 2.5u 10u 2.52u 0.14u)
vbufoff bufoff 0 {vreg}

* TRIM CODE
vcode3 code3_in 0 {1.8*bit(code, 3)}
vcode2 code2_in 0 {1.8*bit(code, 2)}
vcode1 code1_in 0 {1.8*bit(code, 1)}
vcode0 code0_in 0 {1.8*bit(code, 0)}
xdrive_code3 code3_in 0 0 vreg vreg code3 sky130_fd_sc_hd__buf_2
xdrive_code2 code2_in 0 0 vreg vreg code2 sky130_fd_sc_hd__buf_2
xdrive_code1 code1_in 0 0 vreg vreg code1 sky130_fd_sc_hd__buf_2
xdrive_code0 code0_in 0 0 vreg vreg code0 sky130_fd_sc_hd__buf_2

* CORE AND LOADS
* Both loops are closed by joining each amplifier output to its gain device. The bias sinks
* feed 300 kOhm from vddio, which holds their cascodes in saturation as the vddio blocks do.
xcore vreg 0 vref ve1 ve2 r1_top p2mon t1 vpre ptat_gate preset code3 code2 code1 code0 ibias_prereg ibias_testbuf bufoff
+ gain_ptat gain_ptat gain_ctat gain_ctat arlumo_core
cvref vref 0 2p
rprereg vddio ibias_prereg 300k
rtestbuf vddio ibias_testbuf 300k
cve1 ve1 0 20f
cve2 ve2 0 20f
cr1_top r1_top 0 20f
cp2mon p2mon 0 20f
ct1 t1 0 20f
cvpre vpre 0 20f

.control
set num_threads=1
save v(vref) v(ve1) v(r1_top) i(vvreg)
tran 10n 40u
meas tran vref_final avg v(vref) from=35u to=40u
meas tran vref_early avg v(vref) from=25u to=30u
meas tran supply avg i(vvreg) from=35u to=40u
let current_ua = -1e6*supply
let moving_mv = 1000*abs(vref_final - vref_early)

* A core that never started sits near 0 V and one still moving has no settled figure, so
* neither prints vref_v.
if vref_final > 0.6 & vref_final < 1.0 & moving_mv < 0.5
  echo "vref_v = $&vref_final"
  echo "current_ua = $&current_ua"
else
  echo "Error: core: vref $&vref_final V, still moving $&moving_mv mV"
end
.endc
.end

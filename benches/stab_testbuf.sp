arlumo test buffer stability
.include ../netlist/arlumo.spice
.include drive.inc
.include static.inc

* vref routed to the buffer
.param sel=4
.param rtester=10meg ctester=100p

* SUPPLIES AND MACRO
vvddio vddio 0 {vdd}
vvccd vccd 0 {vccd}
vpd pd_in 0 0
xdut vddio vccd 0 vref atest pd code3 code2 code1 code0 sel2 sel1 sel0 arlumo
cvref vref 0 2p
rtester atest 0 {rtester}
ctester atest 0 {ctester}

* Middlebrook's current injection into the amplifier side of the probe. It stays at zero until
* the second AC run.
iinject 0 xdut.xmacro.xbuffer.amplifier dc 0 ac 0

* The core is self-biased, so the operating point is steered to the running state.
.nodeset v(xdut.xmacro.kick)=0.56

.control
set num_threads=1
save v(vref) v(atest) v(xdut.xmacro.xbuffer.amplifier) i(v.xdut.xmacro.xbuffer.vprobe_amplifier)

* UNLOADED
* An open pin is a 1e15 ohm resistor and a 1 aF capacitor.
alterparam rtester=1e15
alterparam ctester=1e-18
reset
op
if v(vref) gt 0.75 & v(vref) lt 0.85 & abs(v(atest) - v(vref)) lt 0.02
  alter @v.xdut.xmacro.xbuffer.vprobe_amplifier[acmag]=1
  ac dec 20 10 100meg
  wrdata unloaded_voltage.txt v(xdut.xmacro.xbuffer.amplifier) v(atest)
  alter @v.xdut.xmacro.xbuffer.vprobe_amplifier[acmag]=0
  alter @iinject[acmag]=1
  ac dec 20 10 100meg
  wrdata unloaded_current.txt i(v.xdut.xmacro.xbuffer.vprobe_amplifier)
else
  echo "Error: stab_testbuf: unloaded, the reference or the buffer is not running"
end

* LOADED BY THE TESTER
alterparam rtester=10meg
alterparam ctester=100p
reset
op
if v(vref) gt 0.75 & v(vref) lt 0.85 & abs(v(atest) - v(vref)) lt 0.02
  alter @v.xdut.xmacro.xbuffer.vprobe_amplifier[acmag]=1
  ac dec 20 10 100meg
  wrdata loaded_voltage.txt v(xdut.xmacro.xbuffer.amplifier) v(atest)
  alter @v.xdut.xmacro.xbuffer.vprobe_amplifier[acmag]=0
  alter @iinject[acmag]=1
  ac dec 20 10 100meg
  wrdata loaded_current.txt i(v.xdut.xmacro.xbuffer.vprobe_amplifier)
else
  echo "Error: stab_testbuf: loaded, the reference or the buffer is not running"
end
.endc
.end

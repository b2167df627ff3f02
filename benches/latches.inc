* LATCHES AT THEIR RUNNING LEVELS
* Undecided level shifters and latches can settle in power-down. With sel at 0 the buffer is off.
.nodeset v(xdut.xmacro.pd_hv)=0 v(xdut.xmacro.pd_hv_b)={vdd}
.nodeset v(xdut.xmacro.bufoff_hv)={vdd} v(xdut.xmacro.bufoff_hv_b)=0
.nodeset v(xdut.xmacro.swap_b_hv)={vdd} v(xdut.xmacro.swap_hv)=0
.nodeset v(xdut.xmacro.xbuffer.normal)={vdd} v(xdut.xmacro.xbuffer.swapped)=0
.nodeset v(xdut.xmacro.xstartup.run)={vdd} v(xdut.xmacro.xstartup.run_b)=0 v(xdut.xmacro.isense)={vdd}
.nodeset v(xdut.xmacro.xprereg.bias_ready)={vdd} v(xdut.xmacro.xprereg.up_mirror)={running_up_mirror}
* The start-up's health detector sits high and its re-arm paths low once the core runs.
.nodeset v(xdut.xmacro.xstartup.health)={running_vreg} v(xdut.xmacro.xstartup.timer)={running_vreg}
.nodeset v(xdut.xmacro.xstartup.starved)=0 v(xdut.xmacro.xstartup.brown)=0 v(xdut.xmacro.xstartup.lost)=0
* The pre-regulator's amplifier, whose large devices left the operating point to the transient
* fallback, which lands in the zero-current state. The decks take these levels from their wake-up.
.nodeset v(xdut.xmacro.xprereg.up_in)={running_amp_in} v(xdut.xmacro.xprereg.down_in)={running_amp_in}
.nodeset v(xdut.xmacro.xprereg.tail)={running_tail}

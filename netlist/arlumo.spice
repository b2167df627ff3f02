* arlumo hierarchy

* MACRO
* The start-up block has supply ports of its own here, so that the startup bench can read its
* current from both of its supplies. arlumo ties vddio_startup to vddio and joins vreg_startup,
* the block's feed from vreg, to vreg. The four loops of the core, the pre-regulator and the test
* buffer leave the macro as pairs of ports (amplifier side, then the side it drives), which arlumo
* joins, so that a loop-gain bench can break a loop outside the drawn cells.
.subckt arlumo_macro vddio vddio_startup vreg vreg_startup vccd vss vref atest pd code3 code2 code1 code0 sel2 sel1 sel0
+ amp_ptat gain_ptat amp_ctat gain_ctat prereg_amplifier prereg_gate buffer_out
xlevel_pd pd vccd vddio vss pd_hv pd_hv_b arlumo_lshift
xcore vreg vss vref ve1 ve2 r1_top p2mon t1 vpre kick preset code3 code2 code1 code0 ibias_prereg ibias_testbuf bufoff
+ amp_ptat gain_ptat amp_ctat gain_ctat arlumo_core
xprereg vddio vss vreg vref ibias_prereg isense pd_hv pd_hv_b preset prereg_amplifier prereg_gate divided arlumo_prereg
xstartup vddio_startup vss vreg_startup vref ve1 divided ibias_prereg pd_hv pd_hv_b isense kick preset arlumo_startup
xmux vreg vss sel2 sel1 sel0 ve1 ve2 p2mon vref r1_top t1 vpre tin bufoff swap_b arlumo_testmux
xlevel_buffer bufoff vreg vddio vss bufoff_hv bufoff_hv_b arlumo_lshift
xlevel_swap swap_b vreg vddio vss swap_b_hv swap_hv arlumo_lshift
xbuffer vddio vss tin atest pd_hv bufoff_hv swap_b_hv ibias_testbuf buffer_out arlumo_testbuf

* LONG NETS
* Estimated wire loads between the blocks, 0.1 fF/um of first and second metal.
cwire_vreg vreg vss 60f
cwire_vref vref vss 30f
cwire_tin tin vss 20f
cwire_pd_hv pd_hv vss 15f
cwire_bufoff_hv bufoff_hv vss 15f
cwire_swap_b_hv swap_b_hv vss 15f
cwire_ibias_prereg ibias_prereg vss 15f
cwire_ibias_testbuf ibias_testbuf vss 20f
cwire_kick kick vss 20f
cwire_preset preset vss 20f
cwire_isense isense vss 15f
cwire_ve1 ve1 vss 15f
cwire_ve2 ve2 vss 15f
cwire_p2mon p2mon vss 15f
cwire_r1_top r1_top vss 15f
cwire_vpre vpre vss 10f
cwire_bufoff bufoff vss 10f
cwire_swap_b swap_b vss 10f
cwire_code3 code3 vss 20f
cwire_code2 code2 vss 20f
cwire_code1 code1 vss 20f
cwire_code0 code0 vss 20f
cwire_sel2 sel2 vss 20f
cwire_sel1 sel1 vss 20f
cwire_sel0 sel0 vss 20f
.ends arlumo_macro

.subckt arlumo vddio vccd vss vref atest pd code3 code2 code1 code0 sel2 sel1 sel0
xmacro vddio vddio vreg vreg vccd vss vref atest pd code3 code2 code1 code0 sel2 sel1 sel0
+ gain_ptat gain_ptat gain_ctat gain_ctat prereg_gate prereg_gate atest arlumo_macro
.ends arlumo

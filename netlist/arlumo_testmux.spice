* GATES ON VREG
.subckt arlumo_testmux_inverter a y supply vss
xp y a supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends arlumo_testmux_inverter

* The delay ends in a Schmitt trigger, so that the gates after it see a fast edge. A plain inverter
* on this slow ramp left them half on for 0.5 us at ff, and their 75 uA pulled vreg down by 130 mV.
* Long input devices hold the trigger's own current under 3 uA at the trip.
.subckt arlumo_testmux_schmitt a y supply vss
xp1 upper a supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, limits the ramp current
xp2 y a upper supply sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ output pair, shorter for a sharp trip
xp3 vss y upper supply sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback, falling threshold near 0.5 V
xn2 y a lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ output pair, shorter for a sharp trip
xn1 lower a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, limits the ramp current
xn3 supply y lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback, rising threshold near 1.1 V
.ends arlumo_testmux_schmitt

.subckt arlumo_testmux_nand2 a b y supply vss
xpa y a supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends arlumo_testmux_nand2

.subckt arlumo_testmux_nand3 a b c y supply vss
xpa y a supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpc y c supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends arlumo_testmux_nand3

.subckt arlumo_testmux_nand4 a b c d y supply vss
xpa y a supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpc y c supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpd y d supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnc mid2 c mid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnd mid3 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends arlumo_testmux_nand4

.subckt arlumo_testmux_nor2 a b y supply vss
xpa mid a supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b mid supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends arlumo_testmux_nor2

.subckt arlumo_testmux_nor3 a b c y supply vss
xpa mid1 a supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb mid2 b mid1 supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpc y c mid2 supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends arlumo_testmux_nor3

.subckt arlumo_testmux_nor4 a b c d y supply vss
xpa mid1 a supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb mid2 b mid1 supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpc mid3 c mid2 supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpd y d mid3 supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnd y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends arlumo_testmux_nor4

* Long channels keep the off-state leakage into the core's nodes low at ff and 125 C.
.subckt arlumo_testmux_switch a b on on_b supply vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp a on_b b supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends arlumo_testmux_switch

* RC delay of the selection, 5 to 7 us at tt and up to 9 us at ss by edge. In that time tin
* settles at vpre and the buffer output, slewing from the last node (p2mon at 0.1 V), settles on
* tin before the next node joins it.
.subckt arlumo_testmux_delay a y supply vss
xresistor a filtered vss sky130_fd_pr__res_high_po w=0.35 l=1600
xcapacitor filtered vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xsquare filtered y supply vss arlumo_testmux_schmitt
.ends arlumo_testmux_delay

.subckt arlumo_testmux vreg vss sel2 sel1 sel0 ve1 ve2 p2mon vref r1_top t1 vpre tin bufoff swap_b

* SELECTION ON VREG
xlevel2 sel2 sel2_b vreg vss arlumo_testmux_inverter
xlevel1 sel1 sel1_b vreg vss arlumo_testmux_inverter
xlevel0 sel0 sel0_b vreg vss arlumo_testmux_inverter
xtrue2 sel2_b sel2_t vreg vss arlumo_testmux_inverter
xtrue1 sel1_b sel1_t vreg vss arlumo_testmux_inverter
xtrue0 sel0_b sel0_t vreg vss arlumo_testmux_inverter

* DELAYED SELECTION
xdelay2 sel2_b late2_t vreg vss arlumo_testmux_delay
xdelay1 sel1_b late1_t vreg vss arlumo_testmux_delay
xdelay0 sel0_b late0_t vreg vss arlumo_testmux_delay
xlate2 late2_t late2_b vreg vss arlumo_testmux_inverter
xlate1 late1_t late1_b vreg vss arlumo_testmux_inverter
xlate0 late0_t late0_b vreg vss arlumo_testmux_inverter

* DECODE
* A node is requested only when the selection and its delayed copy agree, so every change of
* selection drops the old node at once and raises the new one a delay later.
xnow_ve1 sel2_b sel1_b sel0_t now_ve1_b vreg vss arlumo_testmux_nand3
xnow_ve2 sel2_b sel1_t sel0_b now_ve2_b vreg vss arlumo_testmux_nand3
xnow_p2mon sel2_b sel1_t sel0_t now_p2mon_b vreg vss arlumo_testmux_nand3
xnow_vref sel2_t sel1_b sel0_b now_vref_b vreg vss arlumo_testmux_nand3
xnow_swap sel2_t sel1_b sel0_t now_swap_b vreg vss arlumo_testmux_nand3
xnow_r1 sel2_t sel1_t sel0_b now_r1_b vreg vss arlumo_testmux_nand3
xnow_t1 sel2_t sel1_t sel0_t now_t1_b vreg vss arlumo_testmux_nand3
xlate_ve1 late2_b late1_b late0_t late_ve1_b vreg vss arlumo_testmux_nand3
xlate_ve2 late2_b late1_t late0_b late_ve2_b vreg vss arlumo_testmux_nand3
xlate_p2mon late2_b late1_t late0_t late_p2mon_b vreg vss arlumo_testmux_nand3
xlate_vref late2_t late1_b late0_b late_vref_b vreg vss arlumo_testmux_nand3
xlate_swap late2_t late1_b late0_t late_swap_b vreg vss arlumo_testmux_nand3
xlate_r1 late2_t late1_t late0_b late_r1_b vreg vss arlumo_testmux_nand3
xlate_t1 late2_t late1_t late0_t late_t1_b vreg vss arlumo_testmux_nand3
xwant_ve1 now_ve1_b late_ve1_b want_ve1 vreg vss arlumo_testmux_nor2
xwant_ve2 now_ve2_b late_ve2_b want_ve2 vreg vss arlumo_testmux_nor2
xwant_p2mon now_p2mon_b late_p2mon_b want_p2mon vreg vss arlumo_testmux_nor2
xwant_vref now_vref_b late_vref_b want_vref vreg vss arlumo_testmux_nor2
xwant_swap now_swap_b late_swap_b want_swap vreg vss arlumo_testmux_nor2
xwant_r1 now_r1_b late_r1_b want_r1 vreg vss arlumo_testmux_nor2
xwant_t1 now_t1_b late_t1_b want_t1 vreg vss arlumo_testmux_nor2

* BREAK BEFORE MAKE
* A node gate opens only once the precharge gate is fully off, and the precharge gate closes
* again only once every node gate is off. vref has one gate for both of its codes.
xgate_ve1 want_ve1 precharge_off on_ve1_b vreg vss arlumo_testmux_nand2
xgate_ve2 want_ve2 precharge_off on_ve2_b vreg vss arlumo_testmux_nand2
xgate_p2mon want_p2mon precharge_off on_p2mon_b vreg vss arlumo_testmux_nand2
xgate_vref want_vref precharge_off pick_vref_b vreg vss arlumo_testmux_nand2
xgate_swap want_swap precharge_off pick_swap_b vreg vss arlumo_testmux_nand2
xgate_r1 want_r1 precharge_off on_r1_b vreg vss arlumo_testmux_nand2
xgate_t1 want_t1 precharge_off on_t1_b vreg vss arlumo_testmux_nand2
xon_ve1 on_ve1_b on_ve1 vreg vss arlumo_testmux_inverter
xon_ve2 on_ve2_b on_ve2 vreg vss arlumo_testmux_inverter
xon_p2mon on_p2mon_b on_p2mon vreg vss arlumo_testmux_inverter
xon_vref pick_vref_b pick_swap_b on_vref vreg vss arlumo_testmux_nand2
xon_vref_b on_vref on_vref_b vreg vss arlumo_testmux_inverter
xon_r1 on_r1_b on_r1 vreg vss arlumo_testmux_inverter
xon_t1 on_t1_b on_t1 vreg vss arlumo_testmux_inverter

xidle_want1 want_ve1 want_ve2 want_p2mon idle_want1 vreg vss arlumo_testmux_nor3
xidle_want2 want_vref want_swap want_r1 want_t1 idle_want2 vreg vss arlumo_testmux_nor4
xidle_on1 on_ve1 on_ve2 on_p2mon idle_on1 vreg vss arlumo_testmux_nor3
xidle_on2 on_vref on_r1 on_t1 idle_on2 vreg vss arlumo_testmux_nor3
xprecharge_b idle_want1 idle_want2 idle_on1 idle_on2 precharge_b vreg vss arlumo_testmux_nand4
xprecharge precharge_b precharge vreg vss arlumo_testmux_inverter
xprecharge_off precharge precharge_off vreg vss arlumo_testmux_inverter

* ROUTING GATES
xroute_ve1 ve1 tin on_ve1 on_ve1_b vreg vss arlumo_testmux_switch
xroute_ve2 ve2 tin on_ve2 on_ve2_b vreg vss arlumo_testmux_switch
xroute_p2mon p2mon tin on_p2mon on_p2mon_b vreg vss arlumo_testmux_switch
xroute_vref vref tin on_vref on_vref_b vreg vss arlumo_testmux_switch
xroute_r1 r1_top tin on_r1 on_r1_b vreg vss arlumo_testmux_switch
xroute_t1 t1 tin on_t1 on_t1_b vreg vss arlumo_testmux_switch
xroute_vpre vpre tin precharge precharge_b vreg vss arlumo_testmux_switch

* BUFFER CONTROL
* The buffer runs for any valid selection, through the precharge intervals too.
xvalid1 now_ve1_b now_ve2_b now_p2mon_b valid1_b vreg vss arlumo_testmux_nand3
xvalid2 now_vref_b now_swap_b now_r1_b now_t1_b valid2_b vreg vss arlumo_testmux_nand4
xbufoff valid1_b valid2_b bufoff vreg vss arlumo_testmux_nor2
xswap now_swap_b swap_b vreg vss arlumo_testmux_inverter_pair

* WIRE LOADS
cwire_tin tin vss 20f
cwire_precharge precharge vss 5f
cwire_t1 t1 vss 15f
.ends arlumo_testmux

.subckt arlumo_testmux_inverter_pair a y supply vss
xfirst a middle supply vss arlumo_testmux_inverter
xsecond middle y supply vss arlumo_testmux_inverter
.ends arlumo_testmux_inverter_pair

* master bias
.subckt bias vdd vss pd pd_b pbias nbias ncore bias_ok bias_ok_b

* beta multiplier, K = 8
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nbias unit, the 1 of 1:K
XM2A pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 1 of K = 8, weak inversion at 0.6 uA each
XM2B pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 2 of 8
XM2C pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 3 of 8
XM2D pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 4 of 8
XM2E pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 5 of 8
XM2F pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 6 of 8
XM2G pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 7 of 8
XM2H pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 8 of 8
XR1A degeneration r1a vss sky130_fd_pr__res_high_po W=0.69 L=6.11 $ five straight bars as drawn, each with its two heads, 17.0 kOhm in all sets 5.0 uA at tt, 27 C
XR1B r1a r1b vss sky130_fd_pr__res_high_po W=0.69 L=6.11
XR1C r1b r1c vss sky130_fd_pr__res_high_po W=0.69 L=6.11
XR1D r1c r1d vss sky130_fd_pr__res_high_po W=0.69 L=6.11
XR1E r1d vss vss sky130_fd_pr__res_high_po W=0.69 L=6.11
XM3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pbias unit, 1:1 with M4
XM4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pbias unit diode, VSD within 0.1 V of M3 at tt

* start-up
* Feed the injector from vdd, not from pbias. At ss and -40 C pbias sits 0.25 V
* below nbias, and an injector between the two clamps them together and holds
* the core near zero current on a slow supply ramp.
XM5A kickmid pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ longest bin, two in series keep the idle current under 0.5 uA
XM5B kick pd kickmid vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half of the weak pull-up
XM6 kick nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nbias unit, sinks ten times the pull-up or more once the core runs
XM7 vdd kick nbias vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small injector, L 0.5 holds vdd off in power-down
XM8 kick pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, keeps the injector off in power-down

* power-down clamps
XM9 pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 for low leakage into pbias in normal mode
XM10 nbias pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 for low leakage out of nbias in normal mode

* ready detector
* A copy of the tail feeds a copy of an input device at the highest input and
* a copy of the core's v1 switch, so the copy's current stays low until the
* supply carries the pair at 0.6 V input and closes that switch. The bias's own
* branches run about 0.3 V of supply earlier than that, so their currents
* alone cannot tell.
XM11 rtail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a pbias unit, 2.5 uA at the tail's density
XM12 rpair nbias rtail vdd sky130_fd_pr__pfet_01v8 W=400 L=0.27 nf=8 ad=58 as=65.25 pd=408.64 ps=459.72 $ input copy at the pair's length and near its density (6.3 against 7.5 nA/um), bulk at vdd; its gate at nbias (0.63 to 0.70 V) stands for the highest input
XM25 rpair vdd rswitch vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the core's v1 switch at 5.6 times its density, so the copy's current also waits for the supply that closes that switch
XM13 rswitch rswitch vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nbias unit as the mirror's diode, so the switch copy's source sits near v1
XM14 ready_b rswitch vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA out of ready_b once the copy carries its current
XM15 ready_b pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a sixth of a pbias unit, 0.83 uA, so ready needs a third of the copy's current; L 1.5 puts the release about 40 mV above the lowest supply at which the core's release step is still damped
XM29 sink rswitch vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second copy of XM14, doubles the sink once ready, which sets about 0.1 V of hysteresis
XM30 ready_b ok_int sink vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ joins XM29 once ok_int is high
XM16A pullmid vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, holds ready_b high before the bias runs and in power-down
XM16B ready_b vss pullmid vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half, under 0.5 uA in normal mode
XC1 ready_b vdd sky130_fd_pr__cap_mim_m3_1 W=35 L=35 $ about 2.5 pF to vdd, so ready_b rises with the supply and falls in 1.8 us at tt and 2.9 us at ss_cold once the copy carries its current

* ready outputs
* bias_up turns on the core's sink M24 while the core is still held. ok_int
* follows once ready_b is near vss and clears the hold latch below.
XM17 bias_up ready_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak NMOS puts the threshold high, so bias_up leads
XM18 bias_up ready_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong PMOS
XM19 bias_up_b bias_up vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.35 for low leakage at 125 C
XM20 bias_up_b bias_up vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS width for the weaker PMOS
XM21 ok_int ready_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong NMOS puts the threshold low, so ok_int follows bias_up
XM22 ok_int ready_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak PMOS
XM23 ok_int_b ok_int vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 ok_int_b ok_int vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core sink bias
* Below about 1.4 V at ss and -40 C no PMOS of sensible size holds v2 against
* M24, so M24 takes its gate from a diode of its own, off until bias_up. A
* switch from nbias would share M24's gate charge with the master bias and
* dip its current when it closes.
XM26 ncore pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pbias unit, 5 uA, so ncore equals nbias
XM27 ncore ncore vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nbias unit diode, M24 is sixteen of these
XM28 ncore bias_up_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ncore at vss until bias_up, against the 5 uA of XM26

* fast loss detector
* On a brown-out ready_b takes about 3 us to rise through XC1, while the core
* without supply lets out drift upward. lost has no capacitor of its own and
* rises once the copy's current falls below a twelfth of a pbias unit, within
* about 0.2 us with no wiring on it. Its 25 fF of drawn wiring delays the hold
* by about 0.1 us at ff_cold, so XM43 and XM44 are drawn beside the latch.
* That level lies below the detector's re-engage level, so ready_b still
* decides the release and the re-engage supply on a slow fall.
XM43 lost pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a twelfth of a pbias unit, 0.42 uA
XM44 lost rswitch vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of XM14, the copy's full current

* hold latch
* bias_ok_b is set by pd, by bias_up falling or by lost, and only ok_int clears it, so
* a brown-out that drops bias_up holds the core until the detector is ready
* again. bias_ok_b drives the gates of the core's holds, about 2.2 pF by gate area.
XM31 hold_b bias_ok_b x31 vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the latch set while ok_int is low; hold_b only drives XM39 and XM40
XM32 x31 ok_int_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with XM31
XM33 hold_b pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the hold in power-down, L 0.35 for low leakage at 125 C
XM34 hold_b bias_up_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the hold when bias_up falls
XM35 x35 bias_ok_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half of the gate, twice the NMOS width
XM36 x35 ok_int_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in parallel with XM35
XM37 x37 pd x35 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series, against XM33
XM38 x38 bias_up_b x37 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series, against XM34
XM45 hold_b lost vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the hold as soon as the copy's current is lost
XM46 hold_b lost x38 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series, against XM45
XM39 bias_ok_b hold_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases the holds in about 15 ns at tt
XM40 bias_ok_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ sets the holds in about 40 ns at tt with a 1.2 V supply, where the PMOS is weak
XC2 bias_ok_b vdd sky130_fd_pr__cap_mim_m3_1 W=40 L=40 $ 3.2 pF to vdd against about 2.2 pF of gates to vss, so bias_ok_b rises with the supply and the latch starts set
XM41 bias_ok bias_ok_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias_ok for the PMOS switches of the core, its load about 0.3 pF by gate area
XM42 bias_ok bias_ok_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS width
.ends bias

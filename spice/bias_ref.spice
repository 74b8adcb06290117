* Constant-gm bias reference

* The loop is kept in its own subcircuit so that a testbench can open it at
* the PMOS mirror gate (port mirror). bias_ref closes it on the diode.
.subckt bias_ref vdd vss nbias pbias
xcore vdd vss nbias pbias diode diode bias_ref_core
.ends bias_ref

.subckt bias_ref_core vdd vss nbias pbias diode mirror

* beta multiplier, K = 4
* The core uses long devices of its own for matching, and hands its current
* to the two output diodes.
xm1 core core vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L = 2 raises the resistor drop, so offsets matter less
xm2a diode core source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4 copies of xm1
xm2b diode core source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm2a
xm2c diode core source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm2a
xm2d diode core source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm2a
xr1 source vss vss sky130_fd_pr__res_high_po_0p69 l=18.5 $ sets 8.8 uA at tt, 0.69 um wide to keep the head share low
xm3 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 um2 for mirror matching
xm4 core mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xm3

* outputs
* Keep the 30 pF of mirror gates on nbias out of the loop, because it would
* slow the regenerative part of the start-up to several microseconds.
xm5 nbias diode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xm3
xm6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias diode: the 4/1 unit every sink mirrors
xm7 pbias core vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm1
xm8 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pbias diode: the 8/1 unit every source mirrors

* start-up
* The detector watches nbias, not core, so that the kick holds the PMOS gates
* low and charges the nbias load at full current until it is nearly done.
xs1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up near 1 uA, l=10 because l=20 has no valid ss bin
xs2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of xm6: trips near 40 % of the current, still sinks twice the pull-up at slow_cold
xs3 diode kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls diode low, so every PMOS runs at tens of uA

.ends bias_ref_core

* Replica input coupling with auto-zero

.subckt replica_input vdd vss zero zerob tapp tapn inp inn outp outn

* couple the taps to the replica gates
* Put the top plate (c0) on the gates, so the bottom-plate parasitic loads the ladder taps.
* caps: 31 um squares, about 1.9 pF, so the gates' 30 fF divides the step by only 0.980 to
* 0.984 over the corners
XCP inp tapp sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCN inn tapn sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* close the replica on itself while zero is high
* Each gate goes to the opposite output, so the replica sits in unity negative feedback and its
* gates settle at its own output CM, which is stage 1's output CM and so stage 2's input CM.
* nmos: lvt, because a standard nmos has at most 0.6 V of gate drive at a 1.1 V CM and 1.71 V
XFNP inp zero outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFNN inn zero outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos: twice the nmos width at the lvt minimum length, its charge offsets part of the nmos charge
XFPP inp zerob outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFPN inn zerob outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* short the taps while zero is high
* The gates are zeroed with no difference across the plates, so the step below runs from
* -50 mV to +50 mV about the zeroed point, centred as the DC step was.
* switch: 4 um, about a tenth of the two step switches in series, so about 4 mV of the 50 mV
* stays between the taps at tt and the step sits that far off centre
XSN tapp zero tapn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP tapp zerob tapn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends replica_input

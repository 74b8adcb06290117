* Sampling capacitors with reset to vcm

.subckt cds_sampler vdd vss zero zerob vcm inp inn xp xn

* sampling capacitors
* Put the top plate (c0) on xp and xn, so the bottom-plate parasitic loads the replica
* outputs and stays out of the charge division.
* caps: two 22 x 22 um units a side give about 2 pF, so the 0.21 pF load on xp and xn
* costs 10 % of the signal and the MIM corner spread moves the division by about 1 %
XCP1 xp inp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCP2 xp inp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN1 xn inn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN2 xn inn sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* reset switches to vcm
* Use lvt switches. At slow_cold a standard nmos with its body effect is barely on at
* 0.78 V and the standard pmos is off, which left 1 mV of the last step after one cycle.
* nmos: 2 um, settles 2 pF to vcm with a 6 ns time constant at slow_cold
XMNP xp zero vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN xn zero vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos: twice the nmos width at the lvt minimum length, its charge offsets part of the nmos charge
XMPP xp zerob vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN xn zerob vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wiring to the comparator
* estimate: about 100 um of metal from the capacitors to the comparator gates
CWP xp vss 3f
CWN xn vss 3f

.ends cds_sampler

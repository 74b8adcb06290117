* Two-pair comparator with static preamplifier and release latch

.subckt comparator vdd vss strobe inap inan inbp inbn cmp cmpb

* Pair the inputs by level, (inap, inbp) on one tail and (inan, inbn) on the other. Each
* pair then sits near balance at the 224 mV trip point, so no gain is lost to steering and a
* common-mode difference between xp/xn and refp/refn cancels.
* The pairs carry their tail current at all times, so the strobe never switches them. Up to
* the decision xp and xn move by under 1 mV together and xp - xn by under 0.1 mV. Their
* currents discharge dl and dr, and the latch is released by whichever falls first.

* preamplifier bias
* source: long channel for about 2 uA without a bias input
XMBS nb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode: unit sink device, mirrored four times by each tail
XMBD nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias
* source: same long device as the tail bias
XMCS nc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diodes: two gate drops put the cascode sources near 0.65 V
XMCU nc nc nm vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD nm nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail sinks
* tails: W/L = 16 keeps Vdsat near 0.1 V, as the low pair leaves only 0.07 to 0.16 V
XMTP tp nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMTN tn nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* input pairs
* pairs: 64 um2 each gives 0.43 mV sigma a device, 0.86 mV for all four
XMAP al inap tp vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMBP ar inbp tp vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMAN ar inan tn vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMBN al inbn tn vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* cascodes
* cascodes: small, they only hold the pair drains while dl and dr fall
XMCL dl nc al vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCR dr nc ar vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first-stage precharge
* precharge: carries the 9 uA standing current with a few mV of drop
XMRDL dl strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRDR dr strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobe complement
* inverter: drives one 4 um gate
XMSIP strobeb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSIN strobeb strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch tail
* tail: enough current to resolve in about 3 ns at tt
XMLT tl strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
* latch pmos: 2 um2, its offset is divided by the first-stage gain of about 10
XMPL ol or tl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR or ol tl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch nmos: 1 um2, acts only once the outputs have split
XMNL ol or vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR or ol vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch release
* release: 2 um2 for matching, small enough to keep dl and dr fast
XMHL ol dl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHR or dr vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Buffer ol and or before the set-reset latch. Loading them with the latch gates directly
* made the load depend on the held result and gave 3.6 mV of hysteresis.

* latch output inverters
* inverters: minimum, they drive one gate each
XMIPL sl ol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINL sl ol vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPR sr or vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINR sr or vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch
* nand gates: 1 um, each output drives one standard-cell input
XMQP1 cmp sl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP2 cmp cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN1 cmp sl qm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN2 qm cmpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP1 cmpb sr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 cmpb cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN1 cmpb sr bm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN2 bm cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator

# hunpeak

hunpeak is a self-calibrating linear post-amplifier for the receive path of a
1.25 Gb/s optical link on SKY130. Two degenerated `nfet_01v8_lvt` stages with
gyrator-C active-inductor loads give 14 dB of differential gain over 0.9 GHz
without spiral inductors. At start-up a quarter-scale replica of the output
stage is calibrated against a resistor ratio, and the 5-bit code that it finds
sets the load bleed currents of both main stages, so the gain holds over
process, 1.71 to 1.89 V and -40 to 85 C.

```
 inp/inn (CM = vref) ──> gain_stage ──> gain_stage ──> outp/outn (100 fF each)
                          ^ vbleed       ^ vbleed
 bias_ref ─ nbias, pbias ─> trim_dac ─ vbleed ──────┐
                              ^ code[4:0], half     v
 vref ─> cal_ladder ─ step taps ─> replica_input ─> replica_stage ─> cds_sampler ─> comparator ─ cmp ─┐
            ^ step   └─ threshold taps, vcm ─────────────────────────────^ ^ zero       ^ strobe       │
 clk, rst_n, man, man_code[4:0] ──> sar_cal (d_cosim) ─ code, half, step, zero, strobe, done
```

## Results

The figures below come from `signoff run signoff/hunpeak.toml` and
`signoff run signoff/gain_stage.toml` in the CI run of commit 913ceb9 on 2026-12-25, with `sar_cal` in
ngspice's `d_cosim`. Both gain stages are the extracted layout of
`layout/gain_stage.tcl` (Magic, capacitance only), and every other block is
its transistor schematic with junction areas, well junctions and estimated
wire loads. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.71 V, -40 C,
high R and C), slow_cold_low_r (ss, 1.71 V, -40 C, low R, high C),
slow_hot_low_r (ss, 1.71 V, 85 C, low R and C) and fast_hot (ff, 1.89 V,
85 C, low R and C). Mismatch rows use signoff's fixed seeds.

| Row | Limit | Figure | Status | Testbench |
|---|---|---|---|---|
| gain | 12.5 to 15.5 dB, 8 samples per corner | 13.355 to 14.450 dB | met, extracted stages | `trimmed` |
| bandwidth | at least 0.9 GHz, 8 samples per corner | 1.45 GHz (slow_cold) | met, extracted stages | `trimmed` |
| peaking | at most 2.0 dB, 100 fF per output, 8 samples per corner | 1.63 dB (slow_cold_low_r) | met, extracted stages | `trimmed` |
| thd | at most -30 dBc, 8 samples per corner | -29.87 dBc (slow_cold sample 7) | open, extracted stages | `trimmed` |
| noise | at most 12 nV/rtHz | 5.26 nV/rtHz (slow_hot_low_r) | met, extracted stages | `trimmed` |
| noise_typ (stretch) | at most 8 nV/rtHz at tt | 4.78 nV/rtHz | met | `trimmed` |
| tail_headroom | at least 150 mV at slow_cold and slow_cold_low_r, 8 samples | 160.0 mV (slow_cold_low_r) | met, extracted stages | `trimmed` |
| calibration | at most 40 cycles | 19.5 cycles | met | `link` |
| power | at most 11 mW at tt | 4.72 mW | met | `link` |
| function_tt | eye at least 11.5 dB at tt | 14.02 dB | met | `link` |
| function | eye at least 11.5 dB | 13.72 dB (slow_cold) | met | `link` |
| comparator_offset | sigma at most 2 mV, 30 samples | 0.88 mV | met, schematic | `comparator` |
| bias_startup | at most 2 us | 0.90 us (slow_cold_low_r) | met, schematic | `bias` |
| bias_stability | at least 60 deg | 180 deg (loop gain below unity) | met, schematic | `bias` |
| input_offset (stretch) | reported, 30 samples | 2.42 mV sigma | reported | `offset` |
| stage_area (stretch) | reported | 3375 um2 | reported | layout |
| model_agreement | at most 0.5 dB | 0.021 dB (slow_cold_low_r) | met, model against extracted stages | `model` |
| p1db (stretch) | at least 500 mVppd | 1163 mVppd (slow_cold) | met, model | `model` |
| logic_bench | 0 failures | 0 of 18355 checks, Verilator and Icarus | met | `logic` |
| logic_reset | 0 unknown outputs | 0 | met | `logic` |
| flow_setup, flow_hold | slack at least 0 ns | 12.95 ns (slow), 0.115 ns (fast) | met, routed | `flow` |
| flow_route | 0 violations | 0 | met | `flow` |

The drawn gain stage has a configuration of its own, `signoff/gain_stage.toml`:

| Row | Limit | Figure | Status | Testbench |
|---|---|---|---|---|
| drc | no violation | none in the kit's deck and in Magic's rules | met | layout |
| lvs | match | 80 devices and 11 ports | met | layout |
| bandwidth | at least 0.9 GHz, two drawn stages at code 26 | 1.011 GHz (slow_cold) | met, extracted | `chain` |

The project's own rows cover the runs of the design reviews:

| Row | Limit | Figure | Status | Testbench |
|---|---|---|---|---|
| found_code | 4 to 26, 8 samples per corner | 4 to 14 | met | `trimmed` |
| gain_centre | 13.5 to 14.5 dB, nominal sample | 13.59 to 14.32 dB | met | `trimmed` |
| replica_match | -0.1 to 0.1 dB | -0.123 to +0.052 dB | open | `trimmed` |
| coupling_division | 0.975 to 0.990 | 0.980 to 0.984 | met | `trimmed` |
| gain_drift | 12.5 to 15.5 dB at the far temperature, 8 samples | 12.808 to 14.844 dB | met | `trimmed` |
| peaking_drift | at most 2.0 dB at the far temperature, 8 samples | 1.92 dB (slow_hot_low_r) | met | `trimmed` |
| bandwidth_drift | at least 0.9 GHz at the far temperature, 8 samples | 1.40 GHz (slow_cold) | met | `trimmed` |
| tail_drift | at least 150 mV at -40 C, calibrated at 85 C, slow_hot_low_r, 8 samples | 145.9 mV | open | `trimmed` |
| gain_tempco | -0.4 to 0.4 dB from -40 C to 85 C at the found code, 8 samples | -0.053 to 1.025 dB | open | `trimmed` |
| span_low | code 0 at most 0.70 of the tt stage gain | 0.869 | open | `trimmed` |
| span_high | code 31 at least 1.30 of the tt stage gain | 1.422 | met | `trimmed` |
| ladder_step | 99 to 101 mV | 99.66 to 99.75 mV | met | `ladder` |
| ladder_ratio | 1.985 within 0.5 % | 1.9850 to 1.9851 | met | `ladder` |
| ladder_settling | at most 0.02 dB at the first decision | 0.006 dB | met | `ladder` |
| power_up_ratio | -0.02 to 0.02 dB, 8 samples at tt and slow_cold | at most 0.0019 dB | met | `power_up` |
| dac_monotonic | monotonic | monotonic at every corner | met | `dac` |
| replica_cm_shift | -0.05 to 0.05 dB | -0.023 to +0.018 dB | met | `replica_cm` |
| replica_stage_match | -0.1 to 0.1 dB, the replica's small-signal gain less stage 2's at code 16 | -0.022 to -0.007 dB | met | `replica_cm` |
| sampler_division | 0.88 to 0.92 | 0.890 to 0.911 | met | `sampler` |
| bias_current | 5 to 20 uA | 5.98 to 13.63 uA | met | `bias` |
| load_copy | at most 1 mV | 0.0002 mV | met | `load` |
| model_gain | 12.5 to 15.5 dB, the model at the found code | 13.58 to 14.31 dB | met, model | `model` |

Every row that is not met, and every part of the specification that is not
built yet, is listed with its reason in `signoff/pending`, which CI prints.
The runs outside CI (mismatch over 30 samples, the rounding sweep, the corner
crossings, the reference's supply ramps and loop gain, and the comparator's
kickback against a plain StrongARM) are recorded in `doc/verification.rst`
and `doc/verification_mismatch.rst`.

## Getting started

The project needs ngspice 45 with XSPICE `d_cosim`, Verilator 5, Icarus
Verilog, OpenVAF (which compiles the Verilog-A model), Yosys with `read_slang`, OpenROAD and its stock flow under
`$FLOW_HOME`, Magic 8.3 (which draws the gain stage), GNU make, a C++ compiler, Python 3 with the packages in `requirements.txt`, the SKY130A
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a
run whose last line is `SIGNOFF PASS` is signed off. While items stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

Run the main job, calibration from power-up followed by the PRBS7 eye, on the
link testbench at tt:

```
make link-tt
```

Run the tests and the whole sign-off, as CI does:

```
make test
```

Run the logic testbenches of `sar_cal` and its OpenROAD flow alone, as the
`logic` and `flow` testbenches of CI do, with `make logic` and `make flow`.

Every target builds what it needs first (the cosimulation library, the
model, the drawn stage and the Python packages, which `make packages`
installs from `requirements.txt`).

The runs outside CI are make targets, each of which rewrites its record:

| Target | What it runs |
|---|---|
| `make layout` | draws the gain stage into `build/layout/gain_stage.gds` |
| `make layout-png` | plots the drawn stage into `doc/gain_stage_layout.png` with KLayout's Python module |
| `make datasheet-plots` | draws the datasheet's plots into `doc/` from a sign-off run (`SIGNOFF_OUT`, default `build/signoff/hunpeak`) |
| `make mismatch` | trimmed with 30 samples at every corner on seed 7 |
| `make rounding-sweep` | the replica's step gain at every code against the found code at tt |
| `make crossings` | each block's shortest testbench and the whole circuit at the ten corner crossings |
| `make input-cm` | the calibrated chain at slow_cold and slow_cold_low_r with the input CM at vref - 50, - 30, 0 and + 50 mV |
| `make centre-ladder` | trimmed at every corner without mismatch, then the ladder ratio that centres the highest and lowest calibrated gains on 14.0 dB |
| `make model-thd`, `make model-compression` | fit the model at every corner, then sweep its THD against output level and its gain against input level at 150 MHz |
| `make untrimmed` | the whole circuit at code 16, before trim, at the five corners and the crossings |
| `make bias-ramps`, `make bias-stability` | the reference's start-up over supply ramps of 1 us to 10 ms, and its loop gain and phase |
| `make kickback-strongarm` | the kickback of a plain StrongARM on the sampling nodes, for comparison |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | differential input, common mode vref - 10 mV to vref + 50 mV |
| outp, outn | output | differential output, 100 fF each, the load at which bandwidth and peaking are specified; a lighter load raises the peaking, which exceeds 2 dB with no load at the low-resistor corners |
| vref | input | 0.9 V reference; it sources about 50 uA into the calibration ladder (45 to 60 uA over the corners) |
| clk | input | 20 MHz calibration clock |
| rst_n | input | active-low reset; must rise at least 2 us after vdd settles |
| man | input | high: the code is man_code and no calibration runs |
| man_code[4:0] | input | manual trim code |
| done | output | high once calibration has finished |
| code[4:0] | output | the applied trim code |

## Operation

After rst_n rises, `sar_cal` waits 4 cycles and then makes five decisions,
MSB first, three cycles each. In the first cycle the trial code is applied
with half off, the ladder's step is low, the sampling nodes are held at vcm,
and `zero` closes the replica on itself through its input switches, so its
gates settle at its own output CM, which is stage 2's input CM. In the second
`zero` falls and the replica takes the low step through its coupling
capacitors. In the third the step rises, so the sampling capacitors take the
change of the replica output across a 100 mV differential step, and the
comparator decides on the falling clock edge.
A high `cmp` at the next rising edge means that the trial gain is too high, and
the bit is cleared. A last cycle applies the found code with half on, which
adds half an LSB, and raises done. Calibration takes 20 cycles, 1 us at 20 MHz.

A higher code draws more bleed current beside each load, which lowers the
load's gm and raises the gain. The threshold-to-step ratio of the ladder is
1.985 (design notes, section Ladder ratio correction), which puts the
calibrated gain of the lowest and highest corners symmetric about 14.0 dB
with the main stages near 7 dB each. After a change to the stages, run
`make centre-ladder` to set the ratio again. It runs trimmed at every corner
without mismatch, retypes `spice/cal_ladder.spice`, moves the ladder_ratio
row and the ladder's planted fault with it, and runs the ladder testbench.
Calibration runs at start-up only. Each stage's
degeneration is lvt triode devices whose gates sit a diode voltage above the
stage's own source nodes, so their resistance rises with temperature as the
transistors' 1/gm does. The gain at the found code changes by -0.03 to
+0.36 dB between -40 C and 85 C at tt, slow_cold and fast_hot, and by up to
0.96 dB with slow transistors and low resistors, which `signoff/pending`
lists.

The ladder divides vref with three strings: the threshold string (refp and
refn about its centre), the step string whose top two units give the
replica's taps (vref and vref - 50 mV), and the divider to which the sampling
nodes reset (vcm). rst_n must rise at least 2 us after vdd and vref have
reached their final values. With vref rising together with vdd, the ladder's
ratio is within 0.01 dB of its final value at the first decision.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `cal_ladder.spice` is typed out by `cal_ladder.py` |
| `layout/` | `gain_stage.tcl`, which draws the gain stage in Magic from the kit's device generators, and the script that plots it |
| `rtl/` | `sar_cal.sv`, its `d_cosim` wrapper and the generator of its table at rest |
| `flow/` | the OpenROAD flow of `sar_cal` on sky130hd, its constraints and its timing at each corner |
| `bench/` | ngspice testbenches, the `trimmed` and `power_up` command testbenches, and the configurations of the runs outside CI |
| `hunpeak/` | Python measurements: L and Q from Zin, bandwidth and peaking, THD, eye height |
| `tests/` | tests of the measurements, the logic testbenches in `tests/logic/`, the inputs they use in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the design notes, the records of the runs outside CI, and the plots with the README that names their scripts |

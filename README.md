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
 vref ─> cal_ladder ─ step taps ─> replica_stage ─> cds_sampler ─> comparator ─ cmp ─┐
            ^ step   └─ threshold taps, vcm ────────────^ ^ zero       ^ strobe       │
 clk, rst_n, man, man_code[4:0] ──> sar_cal (d_cosim) ─ code, half, step, zero, strobe, done
```

## Results

Every figure below is from the schematic (transistor netlists with junction
areas, well diodes and estimated wire loads; no layout is extracted yet),
simulated by `signoff run signoff/hunpeak.toml` on 2026-12-24 with `sar_cal`
in ngspice's `d_cosim`. Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.71 V,
-40 C, high R and C) and fast_hot (ff, 1.89 V, 85 C, low R and C). Mismatch
rows use signoff's fixed seeds. The netlist of every row is `spice/hunpeak.spice`
with the leaf blocks of `spice/`.

| Row | Limit | Figure | Status | Testbench |
|---|---|---|---|---|
| gain | 12.5 to 15.5 dB, 8 samples per corner | 13.26 to 15.06 dB | met | `trimmed` |
| bandwidth | at least 0.9 GHz | 1.35 GHz (slow_cold) | met on the schematic, extracted stages open | `trimmed` |
| peaking | at most 2.0 dB | 0.06 dB (fast_hot) | met on the schematic, extracted stages open | `trimmed` |
| thd | at most -30 dBc | -34.6 dBc (slow_cold) | met | `trimmed` |
| noise | at most 12 nV/rtHz | 5.30 nV/rtHz (tt) | met | `trimmed` |
| noise_typ (stretch) | at most 8 nV/rtHz at tt | 5.30 nV/rtHz | met | `trimmed` |
| calibration | at most 40 cycles | 19.5 cycles | met | `link` |
| power | at most 11 mW at tt | 4.96 mW | met | `link` |
| function_tt | eye at least 11.5 dB at tt | 14.19 dB | met | `link` |
| function | eye at least 11.5 dB | 13.79 dB (slow_cold) | met | `link` |
| comparator_offset | sigma at most 2 mV, 30 samples | 0.88 mV | met | `comparator` |
| bias_startup | at most 2 us | 0.79 us (slow_cold) | met | `bias` |
| bias_stability | at least 60 deg | 180 deg (loop gain below 1) | met | `bias` |
| input_offset (stretch) | reported, 30 samples | 2.52 mV sigma | reported | `offset` |
| stage_area (stretch) | reported | none | not drawn yet | layout |
| model_agreement | at most 0.5 dB | none | not built yet | model |
| p1db (stretch) | at least 500 mVppd | none | not built yet | model |
| logic_bench | 0 failures | none | not built yet | logic |
| logic_reset | 0 unknown outputs | none | not built yet | logic |
| flow_setup, flow_hold | slack at least 0 ns | none | not built yet | flow |
| flow_route | 0 violations | none | not built yet | flow |

The project's own rows cover the runs of the design review:

| Row | Limit | Figure | Status | Testbench |
|---|---|---|---|---|
| found_code | 4 to 26 | 16 to 18 at tt | met | `trimmed` |
| replica_match | -0.1 to 0.1 dB | -0.12 to 0.20 dB | open | `trimmed` |
| ladder_step | 99 to 101 mV | 99.93 to 99.94 mV | met | `ladder` |
| ladder_ratio | 2.10 within 0.5 % | 2.100 to 2.1003 | met | `ladder` |
| tail_headroom | at least 150 mV | 114 mV (slow_cold) | open | `stage` |
| dac_monotonic | monotonic | monotonic at every corner | met | `dac` |
| replica_cm_shift | -0.05 to 0.05 dB | -0.32 to -0.19 dB | open | `replica_cm` |
| sampler_division | 0.88 to 0.92 | 0.890 to 0.911 | met | `sampler` |
| bias_current | 5 to 20 uA | 6.7 to 14.9 uA | met | `bias` |

Every row that is not met, and every part of the specification that is not
built yet, is listed with its reason in `signoff/pending`, which CI prints.

## Getting started

The project needs ngspice 45 with XSPICE `d_cosim`, Verilator 5, GNU make, a
C++ compiler, Python 3 with the packages in `requirements.txt`, the SKY130A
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

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | differential input, common mode at vref |
| outp, outn | output | differential output, up to 100 fF each |
| vref | input | 0.9 V reference; it sinks the ladder current of about 10 uA |
| clk | input | 20 MHz calibration clock |
| rst_n | input | active-low reset; must rise at least 2 us after vdd settles |
| man | input | high: the code is man_code and no calibration runs |
| man_code[4:0] | input | manual trim code |
| done | output | high once calibration has finished |
| code[4:0] | output | the applied trim code |

## Operation

After rst_n rises, `sar_cal` waits 4 cycles and then makes five decisions,
MSB first, three cycles each. In the first cycle the trial code is applied
with half off, the ladder's step is low and `zero` holds the sampling nodes
at vcm. In the second `zero` falls. In the third the step rises, so the
sampling capacitors take the change of the replica output across a 100 mV
differential input step, and the comparator decides on the falling clock edge.
A high `cmp` at the next rising edge means that the trial gain is too high, and
the bit is cleared. A last cycle applies the found code with half on, which
adds half an LSB, and raises done. Calibration takes 20 cycles, 1 us at 20 MHz.

A higher code draws more bleed current beside each load, which lowers the
load's gm and raises the gain. The threshold-to-step ratio of the ladder is
2.10 (see doc/design_notes.rst, "Ladder ratio correction"), so the main stages
settle at 7 dB each.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `cal_ladder.spice` is typed out by `cal_ladder.py` |
| `rtl/` | `sar_cal.sv`, its `d_cosim` wrapper and the generator of its table at rest |
| `bench/` | ngspice testbenches and the `trimmed` command testbench |
| `hunpeak/` | Python measurements: L and Q from Zin, bandwidth and peaking, THD, eye height |
| `tests/` | tests of the measurements, with the inputs they use in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |

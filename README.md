# maid

maid is a self-calibrating injection-locked divide-by-two for the synthesizer
of a 2.4 GHz radio on SKY130 (sky130A). It takes a differential VCO signal
from 4.6 to 5.0 GHz and returns a CMOS half-rate clock. No single tank
setting covers that band, so on each channel change the divider counts its
own free-running output and retunes its 4-bit bank toward a target count set
on pins. Injection is time-interleaved and dual: the VCO's true phase drives
an NMOS mixing device across the tank, and its complementary phase drives the
tail device, so the voltage and current injections add.

## 1. Block diagram

```
 VCO, 100 ohm diff.                       coil 2 nH, Q 10 (lumped, off core)
 inp/inn --> maid_injbuf --vinj--> maid_lc <--tp/tn--> maid_bank <-- maid_ctlbuf <-- code[3:0]
            (CML, inj_en) --iinj-->  (pair, tail, mixer) <--------- maid_ctlbuf <-- en
                                          | tp/tn (AC-coupled)
                                          v
                                    maid_outbuf --> out (CMOS, f/2)
                                    (inner rails vdd_l, vss_l) <-- maid_railsel <-- en, div_en, inj_en
                                          | out, as the divider's clock
                                          v
                     div_en --> maid_tspc16 --> div16 --> maid_cal (RTL) <-- ref_clk, target[7:0], start, en
                                                              +--> code, inj_en, div_en, done, out_of_range
```

## 2. Results

The table below comes from spec/table.md of the sign-off runs that CI
made on 2026-12-26 at commit da8c5f5 (signoff 1.6c):
`signoff/maid.toml` for the whole IP at five corners,
`signoff/maid_core.toml` for the drawn core and `signoff/maid_stress.toml`
for the terminal stress at the four fast 1.98 V corners. The last column
says where each figure comes from. Transistor rows simulate the drawn
core, injection buffer, output stage and divider from their extractions,
with the control-line buffers and the rail selector on their schematics;
signoff labels such a run "on the schematic" because those two blocks
have no layout in it. The stress rows run on the schematic throughout,
because they name every device and inner net. The calibration rows run
the RTL on the model with each corner's free-running table from the
transistor sweep. The rows marked stretch gate nothing.

| Row | Limit | Worst | Unit | Where | Status | From |
|---|---|---|---|---|---|---|
| Whole circuit divides by two, locked at 4.8 GHz after calibration (transistors) | at most 1 | 0.0031807 |  | tt | met | drawn blocks extracted |
| Locked at 4.6, 4.8 and 5.0 GHz and 0.5% either side, 300 mV peak differential, after calibration (transistors) | at most 1 | 0.06605 |  | ss_hot | met | drawn blocks extracted |
| Output duty cycle, locked at 4.8 GHz (transistors) | at least 45, at most 55 | 54.277 | % | ss_hot | met | drawn blocks extracted |
| Supply power, locked at 4.8 GHz with the counter parked (transistors) | at most 12 | 11.914 | mW | tt | met | drawn blocks extracted |
| Output duty cycle, locked at code 8, over mismatch samples (transistors) | at least 45, at most 55 | 52.639 | % | tt sample 12 | met | drawn blocks extracted |
| Oscillation starts and the divide-by-16 toggles, injection off, codes 0 and 15 (transistors) | at most 50 | 12.76 | ns | ss_hot code=15 | met | drawn blocks extracted |
| Free-running output at code 0 (transistors) | at least 2.5 | 2.5522 | GHz | ss_hot code=0 | met | drawn blocks extracted |
| Free-running output at code 15 (transistors) | at most 2.3 | 2.2269 | GHz | ff_cold code=15 | met | drawn blocks extracted |
| Largest frequency step between adjacent codes (transistor sweep) | at most 1.5 | 2.619 | % | ss_hot | missed (stretch) | drawn blocks extracted |
| At code 8, locked 2.5% either side of the centre input frequency (extracted core) | at most 1 | 0.29619 |  | ss_hot | met | drawn blocks extracted |
| At code 8, locked 5% either side of the centre input frequency (extracted core) | at most 1 | 37.052 |  | tt | missed (stretch) | drawn blocks extracted |
| Free-running output after calibration against its target, every target of the band (model) | at most 1.5 | 1.0326 | % | ss_hot | met | model, on the transistor sweep |
| Calibration time, every target of the band (model) | at most 20 | 7.09 | us | tt | met | model, on the transistor sweep |
| At code 8, transistors lock at the model's edges moved 1% inward | at most 1 | 0.043283 |  | ss_hot | met | drawn blocks extracted, against the model |
| At code 8, transistors fail to lock at the model's edges moved 1% outward | at least 1 | 13.29 |  | ss_hot | met | drawn blocks extracted, against the model |
| Output stage self-bias within 2% of its final value after a 1 us supply ramp (transistors) | at most 50 | 0 | ns | tt | met | drawn output stage extracted |
| Phase margin of the output stage's self-bias loop (transistors) | at least 60 | 76.333 | deg | ss_cold | met | drawn output stage extracted |
| Self-checking calibration bench around the model, failed checks | at most 0 | 0 |  | tt | met | logic on the model |
| Bank codes that the calibration bench reaches as results | at least 16 | 16 |  | tt | met | logic on the model |
| Outputs still unknown after reset | at most 0 | 0 |  | tt | met | logic in Icarus |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 | 0.5093 | ns | tt | met | logic flow |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.1383 | ns | tt | met | logic flow |
| Routing violations of the logic | at most 0 | 0 |  | tt | met | logic flow |
| Locked after div_en falls and inj_en rises at the calibrated code, last 50 periods (transistors) | at most 1 | 0.0067971 |  | ss_hot | met | drawn blocks extracted |
| From inj_en rising to the first window of 50 locked periods (transistors) | at most 100 | 2.3606 | ns | ff_cold | met | drawn blocks extracted |
| Free-running frequency in the calibration state against the locked state's bias, codes 0 and 15 (transistors) | at most 0.05 | 0.027631 | % | ff_cold | met | drawn blocks extracted |
| At code 8, locked 2.5% either side of the centre input frequency, drawn core extracted | at most 1 | 0.050754 |  | ff_hot | met | extracted core |
| Worst gate-source, gate-drain or drain-source voltage of any MOS, locked at 4.8 GHz (transistors, schematic) | at most 1.98 | 1.98 | V | ff_cold | met | schematic (whole circuit) |
| Worst gate-source, gate-drain or drain-source voltage of any MOS, divider counting at code 0, injection off (transistors, schematic) | at most 1.98 | 1.98 | V | ff_cold | met | schematic (whole circuit) |

Every binding row of the specification is met at the five corners, and
the calibration-state stress holds (1.98 V at ff_cold, the core's enable
replica, same run). `signoff/maid_crossings.toml` holds the whole
circuit's divide-by-16 at the band's top where the sign-off corners do
not reach: with slow devices at 1.79 V, just above the rail selector's
threshold, and with slow devices and low passives (same run). It divides
by 16 at codes 0 and 1 at five such crossings. With slow devices and low
passives at 1.62 V and -40 C it misses codes 0 and 1 (2.72 and 2.66 GHz),
so calibration fails there at the top of the band; that row and the
quadrature power row are the project's own rows that stand in
`signoff/pending` (datasheet, sections 5 and 9). A rail selector
(maid_railsel) latches the inner rails' state while the IP is idle, from
a comparator whose thresholds lie at 1.745 to 1.776 V over the corners
(same run). Once the selector has settled while the IP is idle after
power-up, the rails are engaged at 1.98 V and shorted at 1.62 V in every
state (doc/failures.rst, 3.17 and 3.18). A calibration that starts soon
after a fast supply ramp can latch the shorted rails at 1.98 V, where they
stay until the IP is next idle, so the first calibration waits with the IP
idle until the selector has settled (datasheet, section 5).

The quadrature variant, maid_quad, has rows of the project's own in
`signoff/maid_quad.toml` at tt, ss_hot and ff_cold, on the drawn
quadrature cores' and output stages' extractions with the other blocks on
their schematics, and its drawn core has `signoff/maid_qcore.toml`. The
table below comes from the same CI run. Power at tt is missed on the
drawn output stages and stands in `signoff/pending`, because each drawn
output stage draws about 0.8 mW more than the schematic stage did; it was
not met in three attempts (maid design failures, section 3.27), since less
coupling current meets the power row but misses the phase row at ss_hot.
Every other row of the variant is met.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Both outputs locked after calibration at 4.6, 4.8 and 5.0 GHz | at most 1 | 0.014737 |  | ss_hot | met |
| Phase of out_q against out_i, locked runs from noise of their own seeds, injection at their own input phases | -92 to -88 | -91.756 | deg | ss_hot | met |
| Phase over five mismatch samples, code 8 | -93 to -87 | -92.185 | deg | tt sample 5 | met |
| Wrong start, injection off, codes 0 and 15: time to the right sequence | at most 80 | 16 | ns | tt | met |
| Duty cycle of both outputs | 45 to 55 | 54.606 | % | ss_hot | met |
| Start-up, injection off, codes 0 and 15 | at most 50 | 14.956 | ns | ss_hot | met |
| Coupled pair at code 0 | at least 2.5 | 2.5725 | GHz | ss_hot | met |
| Coupled pair at code 15 | at most 2.3 | 2.2462 | GHz | ff_cold | met |
| Calibration error, every target (model, coupled table) | at most 1.5 | 1.3548 | % | ss_hot | met |
| Supply power, locked at 4.8 GHz | at most 27 | 27.807 | mW | tt | missed (signoff/pending) |
| Drawn quadrature cores started in the wrong sequence, tank phase after 60 ns (maid_qcore.toml) | -92 to -88 | -90.142 | deg | ss_hot | met |

Over 50 fixed-seed mismatch samples on the drawn output stages the phase
spread with a sigma of 1.59 degrees and 5 of 50 samples lay outside the
row, set by the two output stages rather than the tanks (make
quadmismatch, commit 9301dcb, with the output stages' counter branches
that the divider's mend removed; not rerun since, datasheet section 8).

The drawn core measures 126,009 um2 and the drawn quadrature core
140,104 um2, and both pass DRC in KLayout and Magic and LVS against
`spice/maid_core.spice` and `spice/maid_qcore.spice` (same run). The
injection buffer (11,614 um2), output stage (3,894 um2), control-line
buffers (429 um2) and divider (499 um2) are drawn too, each with its own
configuration (same run); the rail selector is not drawn yet. The plot
below was drawn by `layout/plot.py` from the GDS built at commit 88fff61.

![Drawn core](doc/maid_core_layout.png)

The curves below were drawn by `doc/plots.py` from the CI run of
`signoff/maid.toml` at commit 88fff61, and the datasheet holds the rest.

![Tuning curve](doc/tuning.png)

![Locked at 4.8 GHz](doc/locked_4g8.png)

CI took 1,476 s of wall time and 176.8 CPU-minutes on 8 cores in its run
of 2026-12-26 at commit da8c5f5, as printed by `.ci/run`, within its
budget of 30 minutes and 180 CPU-minutes; the run at commit da8c5f5 before
it, with the same circuits and benches, took 183.2 (maid CI time, section
15). In that run the whole
circuit, the core, the stress review, the quadrature core and every drawn
block sign off; the quadrature variant and the crossings' configuration
fail rows that stand in `signoff/pending`. maid CI time gives the cost of
each bench and the levers that brought it there (sections 13 to 15).

## 3. Use

The everyday commands are given below.

| Command | What it runs |
|---|---|
| `make typ` | the channels bench at the typical corner: sweep, calibration by the RTL on the model, whole-circuit locked runs at 4.6, 4.8 and 5.0 GHz, the handover from calibration to lock and the tank in both states |
| `make check` | the measurements' tests, the drawn cores (`make core`) and their LEF abstracts (`make lef`), then `signoff run` on `signoff/maid_core.toml`, `signoff/maid.toml`, `signoff/maid_stress.toml`, `signoff/maid_qcore.toml`, `signoff/maid_quad.toml`, `signoff/maid_crossings.toml` and the configuration of each drawn block, then the pending list |
| `make stress` | `signoff run signoff/maid_stress.toml`: worst terminal difference of every MOS, locked at 4.8 GHz and with the divider counting at code 0, at the four fast 1.98 V corners, on the schematic, with its planted fault |
| `make topband` | `signoff run signoff/maid_crossings.toml`: the whole circuit's divide-by-16 ratio at the band's top, codes 0 and 1, with slow devices at 1.79 V (inner rails engaged) and with slow devices and low passives, on every drawn block's extraction |
| `make layout` | `layout/maid_core.py` draws `build/layout/maid_core.gds` and `build/layout/maid_qcore.gds`, and each drawn block's own script `layout/BLOCK.py` its GDS, from the sizes in `spice/` |
| `make core` | the layouts, their extraction by Magic and the merged netlists `build/pex/maid_core.spice` and `build/pex/maid_qcore.spice` |
| `make lef` | LEF abstracts of the drawn cells in `build/lef`, written by Magic from their GDS |
| `make pex` | `make core`, then the start-up and lock-range benches on the extracted core |

`make corners` runs the channels bench at all five corners, and `make rtl`
runs the calibration logic's bench in Icarus. The records below are too long
for CI. Each writes a small table into doc/records that names its run.

| Command | What it records |
|---|---|
| `make lockrange CODE=9` | lower and upper lock edges of the whole circuit at one code, each by bisection to 0.1 % of the input frequency, at tt or `CORNER=X`, or at all five with `CORNERS=all` |
| `make calsweep` | the model's calibration of every target from 184 to 200 at every corner, with its code, error and time |
| `make model-check` | the model's lock edges at code 8 against the transistors' edges found by bisection, at tt or `CORNER=X` |
| `make mismatch` | duty cycle and lock index of the whole circuit locked at code 8 over 200 fixed-seed mismatch samples at tt |
| `make quadmismatch` | phase of out_q against out_i and lock index of the quadrature variant locked at code 8 over 50 fixed-seed mismatch samples at tt |
| `make lockrange-rows` | the fixed deck behind the lock_range row (2.5 % either side of code 8) |

The runs below are made outside CI. Benches that probe devices by name run
on the schematic (benches/blocks/blocks_schematic.toml); the start-up and
lock-range benches of `make crossings` run on the drawn core's extraction.

| Command | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the five crossings of the specified ranges (doc/crossings.rst) |
| `make loopgain` | loop gain of the core at code 15 at every corner and crossing |
| `make threshold` | the rail selector's rising and falling thresholds, at every corner and crossing |
| `make dr1 CORNER=ss_cold` | lock edges at code 8 with each injection removed (doc/records) |
| `make layout-plot` | `doc/CELL_layout.png` of every drawn cell from the built GDS |
| `make quadplots` | the quadrature variant's curves from `build/signoff/maid_quad` and its mismatch record |

## 4. Tools

The project needs these tools on the PATH: ngspice, Icarus Verilog (iverilog
and vvp), GNU make, Python 3 with numpy and pytest, Magic, Netgen, KLayout
with a Python that imports klayout.db (`$PYTHON_EXE`), the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff`
runs every bench at the corners of `signoff/maid.limits.toml` and judges each
figure against the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which CI prints.

## 5. Files

| Path | Content |
|---|---|
| spice/ | one hand-written subcircuit a block, the coil model and the top levels `maid.spice` and `maid_quad.spice` |
| rtl/maid_cal.sv | calibration logic |
| model/maid_model.sv | timed real-number model of the tank, its lock and the divide-by-16, for Icarus |
| tb/ | logic testbenches |
| benches/ | ngspice decks and command benches named as in the limits file, with block benches in benches/blocks |
| maid/lock.py | lock index and duty cycle from an output waveform |
| maid/quadrature.py | phase of out_q against out_i from the two output waveforms |
| maid/phase_law.py, maid/model_edges.py | phase law of the locked tank and its fit, and the model's lock edges found in Icarus |
| layout/ | layout script of maid_core and maid_qcore, the primitives that layout scripts share, the Magic scripts for device cells and LEF abstracts, the extraction setting and the finger merge |
| signoff/ | sign-off configurations of the whole IP, the drawn core, the terminal stress review, the quadrature variant and its drawn core, the locked limits and the pending list |
| benches/blocks/ | block benches and their two configurations (on the drawn core's extraction, and on the schematic for benches that probe inside the blocks) at the sign-off corners and the crossings |
| doc/ | datasheet, design review table, design failure notes, CI time, crossings and records |

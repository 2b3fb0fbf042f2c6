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
 inp/inn --> maid_injbuf --vinj--> maid_lc <--tp/tn--> maid_bank <-- code[3:0]
            (CML, inj_en) --iinj-->  (pair, tail, mixer)
                                          | tp/tn (AC-coupled)
                                          v
                                    maid_outbuf --> out (CMOS, f/2)
                                          | clk
                                          v
                     div_en --> maid_tspc16 --> div16 --> maid_cal (RTL) <-- ref_clk, target[7:0], start, en
                                                              +--> code, inj_en, div_en, done, out_of_range
```

## 2. Results

RESULTS_TABLE

## 3. Use

The two everyday commands are given below.

| Command | What it runs |
|---|---|
| `make typ` | the channels bench at the typical corner: sweep, calibration by the RTL on the model, whole-circuit locked runs at 4.6, 4.8 and 5.0 GHz |
| `make check` | the lock measurement's tests, then `signoff run signoff/maid.toml` whole, then the pending list |

`make corners` runs the channels bench at all five corners, and `make rtl`
runs the calibration logic's bench in Icarus.

## 4. Tools

The project needs these tools on the PATH: ngspice, Icarus Verilog (iverilog
and vvp), GNU make, Python 3 with numpy and pytest, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff`
runs every bench at the corners of `signoff/maid.limits.toml` and judges each
figure against the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which CI prints.

## 5. Files

| Path | Content |
|---|---|
| spice/ | one hand-written subcircuit a block, the coil model and the top level `maid.spice` |
| rtl/maid_cal.sv | calibration logic |
| model/maid_model.sv | real-number model of the tank and divide-by-16 for Icarus |
| tb/ | logic testbenches |
| benches/ | ngspice decks and command benches named as in the limits file, with block benches in benches/blocks |
| maid/lock.py | lock index and duty cycle from an output waveform |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failure notes |

# aramdll

aramdll is a multiplying DLL clock IP for the base die of a wide stacked-memory interface on SKY130. It multiplies a 75 to 100 MHz reference by 8 and delivers 600 to 800 MHz to the channel clock tree, at 1.8 V (1.71 to 1.89 V) from -40 to 105 °C.

The oscillator is a ring made of a glitch-free NAND lattice delay line and a NAND injection multiplexer. Each of the 16 lattice elements takes two control bits, S and T, which put it in a pass, turn or past-turn state, and dummy NAND cells balance the loads. A fine stage of switched MOS capacitors on the line's entry node sets the delay between coarse codes. Every eighth rising edge of the ring is replaced by the reference edge, so the ring's phase error is cleared once per reference cycle and only its period has to be tuned. A bang-bang phase detector compares the ring's own eighth edge with the reference edge, and logic clocked by the reference walks the fine code. New codes are loaded by flops clocked from the ring itself, so the line is retuned while it runs.

```
             +--------------------------- ring --------------------------+
             v                                                            |
  ref --> inj_mux --> osc --> dcdl: lattice (16 elements, dummies), fine loads
   ^        ^ sel, run         |                  ^ S[15:0] T[15:0] F[29:0]
   |        |                  v                  |
 refbuf   div8 <---------- ringbuf ----------> st_retime <-- codes, req -- logic
   ^        |  ld, div_clk    |                                          ^ early
 ref_in     +-> st_retime      +--> outbuf --> clk_out (0.5 pF)          |
                                               bbpd (clk = ref, d = tap) +
```

This release is the first closed loop on transistors. Every analog block is a first-cut transistor circuit, and the loop filter runs inside ngspice through d_cosim. The sequencer, the register block and the real-number model are not built yet, so the loop starts from preset codes.

## Results

Every figure below comes from the schematic (no layout exists yet) and names the bench and corner that produced it. The limits are the specification's. Rows that are not met, or whose bench is not built, are listed in `signoff/pending` with their reasons, and `make test` prints that list.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| range_high | at least 800 MHz | 1346 / 971 / 1861 MHz | line_tuning at tt / ss_hot / ff_cold, schematic (CI run of 2026-12-21 on a clean clone) | met |
| range_low | at most 600 MHz | 155 / 115 / 209 MHz | line_tuning at tt / ss_hot / ff_cold, schematic (CI run of 2026-12-21 on a clean clone) | met |
| coarse_overlap | at least 25% | 29.7 / 28.8 / 43.4% | line_tuning at tt / ss_hot / ff_cold, schematic (CI run of 2026-12-21 on a clean clone) | met |
| lock_typical | locked = 1 | 1 (lock set 31 cycles after the first injected edge, held 13) | loop at tt, 48 reference cycles, schematic (CI run of 2026-12-21 on a clean clone) | met |
| lock | locked = 1 at every corner | not run at ss_hot and ff_cold | loop | unmet, pending |
| det_jitter | at most 50 ps | 40.6 ps at tt; not run at ss_hot and ff_cold | loop at tt, 48 reference cycles, schematic (CI run of 2026-12-21 on a clean clone) | unmet, pending (two corners not run) |
| power | at most 10 mW | 3.29 mW | loop at tt, 48 reference cycles, schematic (CI run of 2026-12-21 on a clean clone); the logic's share is not included | met |
| min_pulse, duty, cold_lock, track_bandwidth, relock, standby_codes, model_agreement, random_jitter, logic and flow rows | | not measured | benches not built | unmet, pending |

The tuning curves of the open ring near 800 MHz at tt are in `doc/line_tuning.png` (line_tuning at tt, schematic), and the lock transient of the transistor loop is in `doc/lock_tt.png`, drawn by `scripts/plot_lock.py` from the waveforms of the loop run at tt in the CI run of 2026-12-21 (48 reference cycles, schematic). The transistor loop holds 1,617 kit devices.

## Sign-off

The project needs the `signoff` command, which is installed on the development machines and in CI. `signoff run signoff/aramdll.toml` runs every bench of the configuration at the typical, slow and fast corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS means that the IP is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is the state of this release.

## Getting started

The tools are ngspice 45 with d_cosim, Icarus Verilog, Yosys, the SKY130 PDK under `$PDK_ROOT`, `signoff`, and Python 3 with the packages in `requirements.txt`. On a fresh machine, two commands are enough:

```
make loop-tt    # runs the transistor loop at tt and writes build/loop-tt/lock_tt.png
make test       # runs every test, then signoff run, then prints signoff/pending
```

Both install the Python packages first. The loop at tt takes about 20 minutes on one core (1,059 s of ngspice for 48 reference cycles in the CI run of 2026-12-21), and `.ci/run`, which runs `make test`, took 18 minutes on 8 cores in that run.

## Layout of the project

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block, and `mdll_core.sp`, which wires them |
| analog/behav/ | behavioural versions of every block with the same ports |
| rtl/ | the loop filter logic in SystemVerilog, built for d_cosim by `make rtl` |
| bench/ | block testbenches and the two sign-off benches, `line_tuning.py` and `loop.py` |
| scripts/ | waveform measurements and the lock plot |
| tests/ | pytest tests, Icarus benches in `tests/rtl/`, and test inputs in `tests/cases/` |
| signoff/ | the configuration, the specification's limits and the pending list |
| doc/ | the design review table and the design notes |

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref_in | input | reference, 75 to 100 MHz, 1.8 V CMOS |
| rst_n | input | reset, active low |
| run_req | input | starts and stops the ring (the sequencer will drive it) |
| inj_en | input | enables injection (the sequencer will drive it) |
| clk_out | output | output clock, rated load 0.5 pF |
| lock | output | lock flag from the loop logic |
| vdd, vss | supply | 1.8 V |

The standby input, the register port, the loss-of-lock and calibration flags and the code readback come with the sequencer and register block.

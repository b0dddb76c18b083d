# lahfwd

lahfwd is the clock generator for the forwarded clock of a die-to-die link PHY. It is an integer-N charge-pump PLL on SKY130 at 1.8 V that makes 0.8 to 1.2 GHz (N = 16 to 24) from a 50 MHz reference. A three-stage current-starved ring with a 4-bit band bank runs at N times the reference, and the feedback divider's output is retimed by a TSPC flip-flop clocked by the ring, so the edge that reaches the detector carries the ring's timing and not the counters' delay. Every analog block is a hand-written ngspice subcircuit in `cells/`, one block a file.

```
ref_in ──► pfd ──up/dn──► cp ──vctrl──┬──► vco ──► vcobuf ──┬──► ckgate ──► clk_out (100 fF)
            ▲                         lpf                     ├──► presc ÷4/5 ──► counter P,S ──d──┐
            │                                                 └──► retime (TSPC flop + mux) ◄─────┘
            └──────────────────────────────── fb ◄────────────────────┘
bias ──► pump unit current, vpre                    codes and controls ──► band, icp, P, S, frz, pre, bypass, gate
```

## Ports

`cells/lahfwd.spice` wires the ten blocks into the subcircuit `lahfwd`. The codes and controls are static levels from the control logic, which is not built yet, so the benches drive them from sources through 1 kOhm.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V, 5% either way |
| ref_in | in | 50 MHz reference |
| clk_out | out | forwarded clock, 0.8 to 1.2 GHz, low while gated, drives 100 fF |
| fb | out | retimed divider output, for the logic's counters and loss-of-reference detector |
| band3 to band0 | in | oscillator band, a higher code adds load capacitance and lowers the frequency |
| icp2 to icp0 | in | pump current, (4 + code) x 5 uA |
| p2 to p0, s1 s0 | in | program (4 to 6) and swallow (0 to 3) counts, N = 4P + S |
| bypass | in | high feeds the counter output to the detector without the retiming flop |
| frz | in | high freezes the pump |
| pre | in | high connects vctrl to the preset level |
| vsel1 vsel0 | in | preset level 0.40, 0.50 or 0.60 VDD for 00, 01 and 10 |
| bias_en | in | high starts the bias |
| pfd_rst | in | high resets the detector |
| gate_en | in | high lets clk_out run, synchronised to the ring inside the gate |
| rst_n | in | low clears the output gate |

## Results

Every figure below is from the schematics with junction areas and estimated wire loads (wire_scale = 1). Nothing here is from an extracted layout yet. The loop figures come from runs of the loop bench with a 1.0 us loop instead of 2.6 us (`--stop 1.0e-6`, see `doc/notes/loop.md`), so their lock figures are those of an unfinished pull-in and are not the rows' figures. The gate figures come from `signoff run signoff/lahfwd.toml` on a clean clone. `signoff run` prints the full 2.6 us figures of every row.

| row | limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | run |
|---|---|---|---|---|---|
| lock_typical, lock_corners | at most 200 ps | 538 ps after 1.0 us, falling | 437 ps after 1.0 us, falling | not run | loop bench, 1.0 us loop |
| phase_error_loop | at most 100 ps | 310 ps after 1.0 us, falling | 307 ps after 1.0 us, falling | not run | loop bench, 1.0 us loop |
| retime_margin | at least 100 ps | 324 ps | 174 ps | not run | loop bench, 1.0 us loop |
| power | at most 14 mW | 3.42 mW | | | loop bench, 1.0 us loop |
| ring_floor (project row) | at least 0.6 | 0.787 | 0.765 | not run | loop bench, ring tuning |
| gate_runt | at most 0 | 0 | 0 | 0 | gate bench, signoff run |

Rows not listed (bands, pump, divider, bypass, model, jitter, logic and flow) have no bench yet and stand on the pending list.

## Set-up

Two commands do the whole set-up on a fresh machine with the tools of this project's machine image (ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 and `signoff`). The first runs the transistor loop at the typical corner, and the second runs the tests.

```
make loop
make test
```

`make loop CORNER=ss_125C_1v71` runs another corner, and `make signoff` runs the whole sign-off as CI does. `.ci/run` installs what it needs, runs `make test`, prints the open items and runs `signoff run signoff/lahfwd.toml`.

## Sign-off

The project needs the `signoff` command of its machine image. `signoff run signoff/lahfwd.toml` runs every bench at the three corners of `signoff/lahfwd.limits.toml` (an exact copy of the locked limits) and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`, which also lists every row, cell, layout and planted fault that is not built yet.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt_027C_1v80 | tt | 1.80 V | 27 °C | typical |
| ss_125C_1v71 | ss | 1.71 V | 125 °C | high |
| ff_n40C_1v89 | ff | 1.89 V | -40 °C | low |

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one subcircuit a block, and `lahfwd.spice`, which wires them into the IP |
| `benches/loop/` | the loop bench: ring tuning, retiming window and the closed transistor loop |
| `lahfwd/` | the bench's measurements (edges, phase error, window margin, power) and ngspice runner |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and design notes |

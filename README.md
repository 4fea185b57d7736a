# si_delay

si_delay is a switched-current one-clock delay cell for the baseband channel
filter of a low-power wireless PAN modem, on IHP SG13G2 sg13_lv devices. It
returns each input current sample one clock later at 20 MS/s, from a single
1.08 to 1.32 V supply over -40 to 125 C. Two second-generation current
memories (A and B) in cascade hold the sample, and a unity mirror copies
B's current into the next stage, so that I_out(n) = -I_in(n-1). Each memory
gate is switched by a CMOS transmission gate whose PMOS width follows the
NMOS width on a line re-derived on SG13G2, so that their channel charges
cancel on the 0.39 pF hold capacitor.

```
 iin ──▶ [ memory A ] ──p2──▶ [ memory B ] ──p1──▶ [ output mirror ] ──▶ iout ──▶ next memory (p1)
          samples p1e          samples p2e          unity, regulated
              ▲  ▲                 ▲  ▲                  ▲
 iref ──▶ [ si_bias ] ────── vbp vcp ───── to every J source and cascode
 clk  ──▶ [ si_clockgen ] ── p1 p1e p2 p2e and complements ── to every switch
```

The cell is hand-written SPICE in `ip/`, one block a file. The blocks are
listed in the following table, with the supply current each is sized for.
The measured total is the power row of section 1.

| Cell        | Contents                                                                | Sized supply |
|-------------|-------------------------------------------------------------------------|--------------|
| si_bias     | 10 uA reference, vbp replica of J at 20 uA, vcp for 0.3 V across J      | 30 uA and iref |
| si_memory   | NMOS memory with regulated cascode, cascoded PMOS J of 20 uA, gate and input transmission gates, 16x16 um cap_cmim | 25 uA |
| si_core     | memories A and B                                                        | 50 uA        |
| si_mirror   | input gate on p1, unity NMOS mirror with regulated cascodes, 15 uA PMOS bias each side | 34 uA |
| si_clockgen | overlapping main phases, early phases, matched drivers                  | 6 uA         |

The ports of `si_delay` are given in the following table.

| Port     | Direction | Description                                              |
|----------|-----------|----------------------------------------------------------|
| vdd, vss | supply    | 1.08 to 1.32 V                                           |
| iref     | input     | 10 uA into the bias diode                                |
| clk      | input     | 20 MHz, 1 ns edges, 50% duty                             |
| iin      | input     | return-to-zero current into the cell, sampled in p1      |
| iout     | output    | current out of the cell, valid during p1                 |

## 1. Results

The figures below come from one run of `signoff run signoff/si_delay.toml`
(the `make check` target) on the schematic, with junction areas and
estimated wire loads and no layout. The clocked noise figure is an estimate
from `.noise`, because ngspice has no periodic noise analysis. The table
gives the typical corner, where every row of the specification built so far
is met. The other corners are open and listed in `signoff/pending` with
their figures.

| Row              | Limit             | tt, schematic | Bench                     |
|------------------|-------------------|---------------|---------------------------|
| function_tt      | at most 500 nA    | 64 nA         | pattern                   |
| gain_error       | within 2%         | -0.68% (+10 uA step), -0.55% (-10 uA step) | step |
| thd              | at most -45 dBc   | -57.2 dBc     | thd                       |
| thd_stretch      | at most -55 dBc   | -57.2 dBc     | thd                       |
| pedestal         | at most 200 nA    | 0.04 nA       | zero                      |
| offset_sigma     | at most 200 nA    | 194 nA (30 samples) | zero                |
| power            | at most 300 uW    | 149.5 uW      | zero                      |
| noise            | at most 50 nA     | 48.0 nA (estimate) | noise                |
| loop_stability   | at least 45 deg   | 70.6 deg      | loop                      |
| model_agreement  | at most 0.2 pp    | not built     | model                     |

## 2. Use

The main job sets up the Python environment and runs the whole cell at the
typical corner, printing its figures:

    make run

The tests, which `.ci/run` calls, are the measurement tests and then
`signoff run` on every configuration in `signoff/`, ending with the pending
list:

    make check

The project needs the sign-off command `signoff`, which is installed on the
design machine. Its last line is its verdict, and only SIGNOFF PASS is
signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF
OPEN.

Other targets: `make window` maps the gate switch against the memory gate
level at the five corners and at fs, -40 C, 1.08 V, and `make relation`
derives the compensated switch line at tt (`make relation-corners` at every
corner). Both record their output in `doc/runs/`.

## 3. Requirements

ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, `signoff`, GNU make
and Python 3 with the packages in `requirements.txt` (NumPy, Matplotlib,
pytest), which `make setup` installs into `build/venv`.

## 4. Documents

The design review and its cover are in `doc/design_review.rst`, the design
failures met and their fixes in `doc/design_notes.rst`, and the switch map,
width relation and the decision on a boosted early phase in
`doc/operating_window.rst`.

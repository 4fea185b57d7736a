# si_delay

si_delay is a switched-current one-clock delay cell for the baseband channel
filter of a low-power wireless PAN modem, on IHP SG13G2 sg13_lv devices. It
returns each input current sample one clock later at 20 MS/s, from a single
1.08 to 1.32 V supply over -40 to 125 C. Two second-generation current
memories (A and B) in cascade hold the sample, and a unity mirror copies
B's current into the next stage, so that I_out(n) = -I_in(n-1). Each memory
is an NMOS device with a regulated cascode under a PMOS source J whose
cascode is regulated by a folded booster, and its gate is switched by a
CMOS transmission gate with a bootstrapped NMOS half, whose PMOS width
follows the NMOS width on a line re-derived on SG13G2 so that their channel
charges cancel on the 0.29 pF hold capacitor.

```
 iin ──▶ [ memory A ] ──p2──▶ [ memory B ] ──p1──▶ [ output mirror ] ──▶ iout ──▶ next memory (p1)
          samples p1e          samples p2e          unity, regulated
              ▲  ▲                 ▲  ▲                  ▲
 iref ──▶ [ si_bias ] ── vbp vcp vrj vbn to A and B, the same four lines to the mirror ── J stacks and boosters
 clk  ──▶ [ si_clockgen ] ── p1 p1e p2 p2e and complements ── to every switch
```

The cell is hand-written SPICE in `ip/`, one block a file. The blocks are
listed in the following table, with the supply current each is sized for.
The measured total is the power row of section 1.

| Cell         | Contents                                                                | Sized supply |
|--------------|-------------------------------------------------------------------------|--------------|
| si_bias      | 10 uA reference, vbp replica of J at 20 uA, vcp, vrj (J's drain level for the boosters), vbn, and the same four lines again for the mirror alone | 66 uA and iref |
| si_booster   | folded booster that holds a PMOS source's drain at vrj through its cascode gate | 7.5 uA |
| si_bootstrap | bootstrapped NMOS switch, its capacitor charged while the switch is open | |
| si_memory    | NMOS memory with a compensated regulated cascode, J of 20 uA under a boosted cascode, bootstrapped gate switch and input gate, 14x14 um cap_cmim | 30 uA |
| si_core      | memories A and B; its drawn view in `layout/si_core.py` predates the regulated stack | 60 uA |
| si_mirror    | input gate on p1, unity NMOS mirror with regulated cascodes, 15 uA PMOS sources each side on boosted cascodes | 49 uA |
| si_clockgen  | overlapping main phases, early phases, RC delay elements and matched drivers, from its own gate cells (`si_clockgen_*.sp`) | 8 to 13 uA |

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
on the schematic of every block, with junction areas and estimated wire
loads. The drawn si_core predates the regulated stack, so no whole-cell
bench simulates it now. The clocked noise figure is an estimate from
`.noise`, because ngspice has no periodic noise analysis. The table gives
the typical corner and the worst of the five locked corners only. Gain
error and pedestal also bind at the crossings of the supply and
temperature ranges, which the second table gives. Every row missed at
some corner or crossing stands in `signoff/pending` with its figures, and
the reasons and the routes tried are in `doc/operating_window.rst` and
`doc/design_notes.rst`.

| Row               | Limit             | tt, schematic | Worst corner, schematic     | Bench   |
|-------------------|-------------------|---------------|-----------------------------|---------|
| function_tt       | at most 500 nA    | 62.4 nA       | (tt only)                   | pattern |
| function          | at most 500 nA    | 62.4 nA       | 219.3 nA, ff_hot            | pattern |
| gain_error        | within 2%         | +0.42%, +0.13% | -1.62%, ff_hot             | step    |
| thd               | at most -45 dBc   | -65.9 dBc     | -50.6 dBc, fs_hot           | thd     |
| thd_stretch       | at most -55 dBc   | -65.9 dBc     | (tt only)                   | thd     |
| pedestal          | at most 200 nA    | 28.6 nA       | 67.1 nA, ss_cold            | zero    |
| offset_sigma      | at most 200 nA    | 195.8 nA (30 samples) | (tt only)           | zero    |
| power             | at most 300 uW    | 224.4 uW      | (tt only)                   | zero    |
| noise             | at most 50 nA     | 78.1 nA (estimate) | (tt only)              | noise   |
| loop_stability, sampling loop | at least 45 deg | 77.5 deg | 75.3 deg, ss_cold       | loop    |
| cascode_stability, regulated cascode loop | at least 45 deg | 66.3 deg | 60.6 deg, ff_hot | cascode |
| model_agreement   | at most 0.2 pp    | 0.16 pp       | (tt only)                   | model   |

The gain error and pedestal at the crossings are given in the following
table, each on the corner's own process and passives. Both rows are met at
every crossing. The least margin is the -10 uA step at ff, 125 C, 1.08 V,
where the mirror's input is still settling at 5 uA when the load samples
(design notes, note 26).

| Crossing          | Row         | tt                | ss_cold corner    | ff_hot corner     |
|-------------------|-------------|-------------------|-------------------|-------------------|
| -40 C, 1.08 V     | gain_error  | +0.40%, +0.21%    | (the ss_cold corner) | +0.28%, +0.20% |
| -40 C, 1.32 V     | gain_error  | +0.20%, +0.06%    | +0.33%, 0.00%     | +0.12%, +0.08%    |
| 125 C, 1.08 V     | gain_error  | -0.19%, -1.22%    | -1.26%, -0.34%    | -0.95%, -1.91%    |
| 125 C, 1.32 V     | gain_error  | +0.21%, -1.06%    | +0.73%, -0.63%    | (the ff_hot corner) |
| -40 C, 1.08 V     | pedestal    | 39.7 nA           | (the ss_cold corner) | 24.0 nA        |
| -40 C, 1.32 V     | pedestal    | 11.5 nA           | 25.7 nA           | 0.2 nA            |
| 125 C, 1.08 V     | pedestal    | 8.3 nA            | 23.7 nA           | 2.4 nA            |
| 125 C, 1.32 V     | pedestal    | 10.2 nA           | 0.8 nA            | (the ff_hot corner) |

The cascode_stability row also runs at ff, -40 C, 1.32 V, where the
cascode amplifier's gm is highest, and reads 62.0 deg there.

The memories A and B (si_core) were drawn by `layout/si_core.py` for the
first cut, and their own configuration, `signoff/si_core.toml`, still
checks that layout. It passes DRC, and its LVS, extraction and transfer
rows stand in the pending list until the core is drawn again with the
regulated stack.

![si_core layout](doc/si_core_layout.png)

## 2. Use

The main job sets up the Python environment and runs the whole cell at the
typical corner, printing its figures:

    make run

The tests, which `.ci/run` calls, are the measurement tests, the model's
self-checking testbench in Icarus, the layout of si_core with its own rule
checks (LU.b tie distance and wide-metal spacing,
`sicell.rules`), and `signoff run` on every configuration in `signoff/`,
ending with the pending list:

    make check

The project needs the sign-off command `signoff`, which is installed on the
design machine. Its last line is its verdict, and only SIGNOFF PASS is
signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF
OPEN.

Other targets, each recording its output in `doc/runs/`:

| Target                  | What it runs                                                        |
|-------------------------|---------------------------------------------------------------------|
| `make window`           | voltage stack and gate switch map at the five corners, with the crossing rows |
| `make relation`         | compensated switch width relation at tt                             |
| `make relation-corners` | the relation at every corner                                        |
| `make noise-record`     | noise estimate at tt, and on a copy without the hold capacitor      |
| `make wide-load`        | zero input with the load's gate switch at twice its width           |
| `make crossings`        | each block's shortest bench at five crossings of the ranges         |
| `make layout`           | `build/gds/si_core.gds` and the LVS netlists                        |
| `make layout-png`       | `doc/si_core_layout.png`                                            |
| `make plots`            | `doc/relation.png` and `doc/switch_map.png` from the records        |
| `make model-test`       | the model's self-checking testbench in Icarus (also part of `make check`) |
| `make model-parameters` | the model bench at tt, whose parameters the two records below use   |
| `make model-linearity`  | the model over -10 to +10 uA in 0.5 uA steps, beside the cell's pattern run |
| `make model-spectrum`   | 4096-sample model spectra at 1.0986 and 3.0518 MHz with THD and SNDR, beside the cell's THD run |
| `make datasheet-plots`  | `doc/step_response.png` and `doc/output_spectrum.png` from runs at tt |

## 3. Requirements

ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, `signoff` (which runs
KLayout, Magic and Netgen for the drawn block), Icarus Verilog 13 for the
real-number model in `model/`, GNU make and Python 3 with
the packages in `requirements.txt` (NumPy, Matplotlib, pytest, the klayout
module and gdstk), which `make setup` installs into `build/venv`.

## 4. Documents

The datasheet, with the shipped circuit, the changes from the published
0.25 um design and the first cut's rows at every corner, curves and model
parameters, is `doc/datasheet.rst`. The voltage stack of each corner, the
memory routes tried and their reviews, the switch map, the width relation
over the corners and the offset split are in `doc/operating_window.rst`.
The design review and the test or run that covers each finding are in
`doc/design_review.rst`, and the design failures met and their fixes in
`doc/design_notes.rst`.

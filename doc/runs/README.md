# Recorded runs

The files here are written by make targets, each from `signoff sim` or
from the real-number model where the table says so, and are committed as
those targets left them, failures included. The window, relation and noise
records hold si_memory and the mirror as schematics. The crossing and
wide-load records were made while the whole-cell benches still simulated
the schematic si_core, and the model records with the extracted si_core in
the model bench and in the cell's runs after it. `make plots` draws
`doc/switch_map.png` and `doc/relation.png` from them.

| Target                  | Files                                          |
|-------------------------|------------------------------------------------|
| `make window`           | window_CORNER.txt, switch_map_CORNER.csv       |
| `make relation`         | relation_tt.txt, relation_tt.csv               |
| `make relation-corners` | relation_CORNER.txt, relation_CORNER.csv       |
| `make noise-record`     | noise_tt.txt, noise_no_hold_capacitor_tt.txt   |
| `make wide-load`        | wide_load_tt.txt                               |
| `make crossings`        | crossings_CROSSING.txt                         |
| `make model-parameters` | model_tt.txt (the model bench at tt)           |
| `make model-linearity`  | model_linearity_tt.txt, from the model, with the cell's pattern run after it |
| `make model-spectrum`   | model_spectrum_tt.txt, from the model, with the cell's THD run after it |

fs_cold stands for the fs process at -40 C and 1.08 V, and ff_cold for the
ff process at -40 C and 1.32 V. The crossings are defined in
`bench/crossings.toml`: ss at -40 C and 1.32 V (ss_cold_high), ff at 125 C
and 1.08 V (ff_hot_low), ff at -40 C and 1.32 V (ff_cold_high), ss devices
with bcs passives at -40 C and 1.08 V (ss_bcs_cold), and ff devices with
wcs passives at 125 C and 1.32 V (ff_wcs_hot). A relation file without its
CSV records a search that did not converge at that corner.

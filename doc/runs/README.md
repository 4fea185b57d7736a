# Recorded runs

The files here are written by make targets, each from `signoff sim` or
from the real-number model where the table says so, and are committed as
those targets left them, failures included. The window and relation
records are of the present cell, with the regulated J stacks and the
bootstrapped switches, and hold its blocks as schematics. The noise,
crossing, wide-load and model records were made on the first cut and have
not been run again on the present cell. `make plots` draws
`doc/switch_map.png` and `doc/relation.png` from the window and relation
records.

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

Each window record holds the corner's own run first, then the runs of the
crossing rows, which `signoff sim` applies to the corner it is given (for
example fs_hot at -40 C and 1.08 V in window_fs_hot.txt); only the
crossings named in `signoff/si_delay.toml` are judged. The crossings of
`make crossings` are defined in `bench/crossings.toml`: ss at -40 C and
1.32 V (ss_cold_high), ff at 125 C and 1.08 V (ff_hot_low), ff at -40 C and
1.32 V (ff_cold_high), ss devices with bcs passives at -40 C and 1.08 V
(ss_bcs_cold), and ff devices with wcs passives at 125 C and 1.32 V
(ff_wcs_hot). A relation file without its CSV records a search that did
not converge at that corner.

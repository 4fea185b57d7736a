# Recorded runs

The files here are written by `make window` (window_CORNER.txt,
switch_map_CORNER.csv) and `make relation` (relation_tt.txt,
relation_tt.csv), each from `signoff sim` on the schematic, and are
committed as those targets left them. `make plots` draws
`doc/switch_map.png` and `doc/relation.png` from them. fs_cold stands for
the fs process at -40 C and 1.08 V.

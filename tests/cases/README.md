# Test inputs

`wave_two_periods.txt` is written by `make_wave_two_periods.py`, and
`wave_garbled.txt` is a hand-written broken waveform that must be refused.

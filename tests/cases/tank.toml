# Oscillator figures for the logic testbench's frequency source, typed in from the design's own
# description. Frequencies in Hz, voltages in V.

# present design at tt: band 17 locks near 0.56 V, Kvco about 179 MHz/V at the lock point, search
# voltage 0.3 of 1.8 V, band step about 0.65 %, vtune window 0.3 to 1.1 V
[tt]
lock_band = 17
lock_vtune = 0.56
kvco = 179e6
search_vtune = 0.54
band_step = 0.0065
vtune_low = 0.3
vtune_high = 1.1

# ss_hot case of the design review's finding on the band search: bands 10 and 11 count 257.9 and
# 255.9 in a window of 256, and the fine range reaches 15.9 MHz below the search voltage; the
# same reach is assumed above it
[ss_hot]
band = 10
count = 257.9
count_next = 255.9
window = 256
reach_down = 15.9e6
reach_up = 15.9e6

# Oscillator figures for the logic testbench's frequency source. Frequencies in Hz, voltages in V.

# present design at tt, from its closed-loop results: band 17 locks near 0.56 V with Kvco about
# 179 MHz/V; search voltage 0.3 of 1.8 V, band step about 0.65 % and vtune window 0.3 to 1.1 V from
# the frequency plan
[tt]
lock_band = 17
lock_vtune = 0.56
kvco = 179e6
search_vtune = 0.54
band_step = 0.0065
vtune_low = 0.3
vtune_high = 1.1

# ss_hot case of finding R4 of the design review: bands 10 and 11 count 257.9 and 255.9 in a window
# of 256, and the fine range reaches 15.9 MHz below the search voltage. The same reach above it is
# an assumption of this case.
[ss_hot]
band = 10
count = 257.9
count_next = 255.9
window = 256
reach_down = 15.9e6
reach_up = 15.9e6

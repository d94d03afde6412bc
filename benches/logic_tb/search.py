"""Reference rule of the band search, replayed on the counts that the logic made."""

WINDOW = 256
TOLERANCE = 2


def replay_search(counts, window=WINDOW, tolerance=TOLERANCE):
    """Replays the search on the counts that the logic made: the band it must keep (None for
    CAL_FAIL) and the number of counts it used. The order of the trial codes is checked."""
    if len(counts) < 5:
        raise AssertionError(f"the search made {len(counts)} counts, fewer than its five bits")
    kept = 0
    for index, bit in enumerate((16, 8, 4, 2, 1)):
        band, count = counts[index]
        if band != kept | bit:
            raise AssertionError(f"trial {index} counted band {band}, expected {kept | bit}")
        if count > window:
            kept |= bit
    known = {counts[4][0]: counts[4][1]}
    order = [band for band in (kept - 1, kept, kept + 1) if 0 <= band <= 31 and band not in known]
    made = counts[5:5 + len(order)]
    if [band for band, _ in made] != order:
        raise AssertionError(f"neighbour counts {made}, expected bands {order}")
    known.update(made)
    best = kept
    plus, minus = kept + 1, kept - 1
    if plus in known and (abs(known[plus] - window) < abs(known[best] - window)
                          or known[plus] == known[best] > window):
        best = plus
    if minus in known and (abs(known[minus] - window) < abs(known[best] - window)
                           or known[minus] == known[best] < window):
        best = minus
    used = 5 + len(order)
    return (best if abs(known[best] - window) <= tolerance else None), used

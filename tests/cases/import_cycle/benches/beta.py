import benches.alpha


def scale(value):
    return 2 * value


def again():
    return benches.alpha.target()

from benches.plan import F_TARGET


def target():
    from benches import beta
    return beta.scale(F_TARGET)

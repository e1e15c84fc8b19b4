"""The refresh period's law: average current and refresh step at each setting of period[1:0]."""

CLOCK = 2e6
BASE_CLOCKS = 1000
SETTINGS = 4


def name(period):
    """Figure suffix of a period: 500us, 1ms, 2ms, 4ms."""
    micro = round(period * 1e6)
    return f"{micro // 1000}ms" if micro % 1000 == 0 else f"{micro}us"


def periods(clock=CLOCK):
    """Sample-to-sample period of every setting, 1000 x 2^setting clocks."""
    return [BASE_CLOCKS * 2**setting / clock for setting in range(SETTINGS)]


def average_current(hold_current, refresh_charge, period):
    """Hold current plus one refresh's charge above it, spread over the period."""
    if period <= 0:
        raise ValueError(f"period {period:g} s")
    return hold_current + refresh_charge / period


def refresh_step(run_step, run_droop, droop, kept):
    """Step of vref at the first refresh after a hold that drooped by droop.

    A refresh keeps the fraction kept of the drooped held value and takes the rest from
    the core, so it moves vref by (1 - kept) (Vcore - V0 + droop), with V0 the first wake's
    sample. The transistor run gives run_step after its own short hold, which drooped by
    run_droop, and only the droop term changes with the period. Every value is signed,
    with droop positive when the held value falls.
    """
    if not 0 <= kept < 1:
        raise ValueError(f"kept fraction {kept}")
    return run_step + (1 - kept) * (droop - run_droop)

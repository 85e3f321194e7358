"""The charge pump as the loop sees it.

The pump deck holds the output at fixed tune voltages and gives the static
currents I_up(v) and I_dn(v), read here by linear interpolation. In the loop
each pulse lifts vtune, and only the share k_f(v) of the pump's charge stays
on the filter. The share deck measures it at a few tune voltages
(pump.share_table against pump.share_vtune_v), read here by linear
interpolation. A file without the table has one share for every vtune
(pump.filter_share). For small phase errors the pump's gain is then

    I_cp(v) = k_f(v) (I_up(v) + I_dn(v)) / 2
"""
import numpy as np

# A share outside these bounds is a failed measurement, not a pump: a share
# above 1.2 would mean the filter gains more charge than the pump gives.
SHARE_LIMITS = (0.3, 1.2)


def currents(pump, vtune):
    """Static up and down currents at vtune, from the pump table."""
    up = np.interp(vtune, pump["vtune_v"], pump["up_a"])
    down = np.interp(vtune, pump["vtune_v"], pump["down_a"])
    return float(up), float(down)


def offset(pump, reset_delay, vtune):
    """fb minus ref at which the pump's own mismatch over the reset pulse leaves no net charge."""
    up, down = currents(pump, vtune)
    if down >= up:
        return reset_delay * (down - up) / up
    return reset_delay * (down - up) / down


def static_mean(pump, vtune):
    """(I_up + I_dn) / 2 at vtune."""
    up, down = currents(pump, vtune)
    return (up + down) / 2


def filter_share(pump, vtune):
    """Share of the pump's charge that stays on the filter at vtune, held flat beyond the table's ends."""
    if "share_table" not in pump:
        return float(pump["filter_share"])
    return float(np.interp(vtune, pump["share_vtune_v"], pump["share_table"]))


def gain(pump, vtune):
    """I_cp at vtune: the static mean times the share that stays on the filter."""
    return static_mean(pump, vtune) * filter_share(pump, vtune)

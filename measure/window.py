# ----------------------------------------------------------------------------
# window.py  FLAG codes against the true output power
# ----------------------------------------------------------------------------
import numpy as np

from measure.errors import MeasureError

LOW_EDGE_DBM  = -5.0        # window edges at RFOUT
HIGH_EDGE_DBM = 2.0
MARGIN_DB     = 2.0         # either code is accepted this close to an edge

NO_RESULT, BELOW, WITHIN, ABOVE = 0b00, 0b01, 0b10, 0b11


def flag_code(flag1_volts, flag0_volts, supply_volts):
    """FLAG[1:0] from the pin voltages, refusing a level near mid-rail."""
    levels = []
    for volts in (flag1_volts, flag0_volts):
        if not np.isfinite(volts) or not np.isfinite(supply_volts) or supply_volts <= 0:
            raise MeasureError("FLAG or supply voltage is not finite")
        share = volts / supply_volts
        if 0.2 < share < 0.8:
            raise MeasureError(f"FLAG pin at {share:.0%} of the supply is no logic level")
        levels.append(int(share >= 0.8))
    return 2 * levels[0] + levels[1]


def accepted_codes(pout_dbm):
    """Codes that do not contradict an output power, with 2 dB of grace at each edge."""
    if not np.isfinite(pout_dbm):
        raise MeasureError("output power is not finite")
    codes = set()
    if pout_dbm < LOW_EDGE_DBM + MARGIN_DB:
        codes.add(BELOW)
    if LOW_EDGE_DBM - MARGIN_DB < pout_dbm < HIGH_EDGE_DBM + MARGIN_DB:
        codes.add(WITHIN)
    if pout_dbm > HIGH_EDGE_DBM - MARGIN_DB:
        codes.add(ABOVE)
    return codes


def is_error(code, pout_dbm):
    return code == NO_RESULT or code not in accepted_codes(pout_dbm)


def edge_error(low_dbm, high_dbm):
    """Larger distance of the two window edges from where they belong, in dB."""
    if not (np.isfinite(low_dbm) and np.isfinite(high_dbm)):
        raise MeasureError("window edge is not finite")
    if low_dbm >= high_dbm:
        raise MeasureError(f"low edge at {low_dbm:.2f} dBm is not below the high edge at {high_dbm:.2f} dBm")
    return float(max(abs(low_dbm - LOW_EDGE_DBM), abs(high_dbm - HIGH_EDGE_DBM)))


def drive_offsets(pout_dbm, aim_dbm):
    """Output power of each step less the power it was set for, in dB."""
    pout_dbm = np.asarray(pout_dbm, dtype=float).ravel()
    aim_dbm = np.asarray(aim_dbm, dtype=float).ravel()
    if pout_dbm.size == 0 or pout_dbm.shape != aim_dbm.shape:
        raise MeasureError("each step needs one output power and one aim")
    if not (np.isfinite(pout_dbm).all() and np.isfinite(aim_dbm).all()):
        raise MeasureError("output powers or aims are not finite")
    return pout_dbm - aim_dbm

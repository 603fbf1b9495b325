# ----------------------------------------------------------------------------
# errors.py  exceptions raised by the measurement reductions
# ----------------------------------------------------------------------------


class MeasureError(ValueError):
    pass


class WaveformError(MeasureError):
    pass


class SparamError(MeasureError):
    pass


class CompressionError(MeasureError):
    pass

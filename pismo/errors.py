class ParameterError(ValueError):
    def __init__(self, parameter, message):
        super().__init__(f"{parameter}: {message}")
        self.parameter = parameter


def whole_number(parameter, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(parameter, f"must be a whole number, got {value!r}")
    if value < least:
        raise ParameterError(parameter, f"must be at least {least}, got {value}")
    return value


def length(parameter, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(parameter, f"must be a length in um, got {value!r}")
    # Rule sums carry float error, so lengths compare on a 1 nm grid.
    if not round(value, 3) >= round(least, 3):
        raise ParameterError(parameter, f"must be at least {round(least, 3):g} um, got {value}")
    return float(value)

import numpy as np

from measure import MeasureError, number, read_lines

CODES = 256
ZERO_V = 0.3


def read_sweep(path):
    volts = []
    for line_number, line in read_lines(path):
        where = f"{path}:{line_number}"
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{where}: expected 'CODE VOLTS', found '{line}'")

        # ngspice can print a code as a real (1.000000e+00), so the value is compared, not the text
        if number(fields[0], where) != len(volts):
            raise MeasureError(f"{where}: code {fields[0]} where code {len(volts)} was due")
        volts.append(number(fields[1], where))

    if len(volts) != CODES:
        raise MeasureError(f"{path}: {len(volts)} codes where {CODES} were due")
    return np.array(volts)


def endpoint_lsb(volts):
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if not lsb > 0:
        raise MeasureError("the last code is not above code 0, so there is no endpoint LSB")
    return lsb


def dnl(volts):  # entry k - 1 belongs to code k
    return np.diff(volts) / endpoint_lsb(volts) - 1


def inl(volts):
    return (volts - volts[0]) / endpoint_lsb(volts) - np.arange(len(volts))


def figures(volts):
    lsb = endpoint_lsb(volts)
    differential = dnl(volts)
    integral = inl(volts)
    dnl_code = int(np.argmax(np.abs(differential))) + 1
    inl_code = int(np.argmax(np.abs(integral)))

    return {
        "dnl_lsb": abs(differential[dnl_code - 1]),
        "inl_lsb": abs(integral[inl_code]),
        "min_step_lsb": np.min(np.diff(volts)) / lsb,
        "zero_err_v": abs(volts[0] - ZERO_V),
        "dnl_code": dnl_code,
        "inl_code": inl_code,
        "lsb_mv": lsb * 1e3,
    }


def measure(path):
    return figures(read_sweep(path))

"""ilmcap trim search."""

import math

# Trim conditions and target
TARGET_V = 1.5
BITS = 4
VIN_V = 3.0
TEMP_C = 27.0
LOAD_A = 20e-6

# Plausible measurements. The divider's step runs from 8.2 to 9.9 mV a code, and half or twice
# any such step falls outside STEP_LIMITS_V, so a broken part or a wrong measurement is refused
# rather than trimmed.
OUTPUT_LIMITS_V = (1.30, 1.70)
STEP_LIMITS_V = (5e-3, 15e-3)


class TrimError(ValueError):
    pass


def check_code(code, bits=BITS):
    """Return code as an int, or refuse it when it is not a code of the trim bus."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TrimError(f"trim code {code!r} is not an integer")
    if not 0 <= code < (1 << bits):
        raise TrimError(f"trim code {code} is outside 0 to {(1 << bits) - 1}")
    return code


def check_output(code, output):
    """Return the output at code in volts, or refuse a missing or implausible one."""
    if output is None:
        raise TrimError(f"no output arrived for trim code {code}")
    if isinstance(output, bool) or not isinstance(output, (int, float)) or not math.isfinite(output):
        raise TrimError(f"output {output!r} at trim code {code} is not a number of volts")
    low, high = OUTPUT_LIMITS_V
    if not low <= output <= high:
        raise TrimError(f"output {output:.4g} V at trim code {code} is outside {low:.2f} to {high:.2f} V")
    return float(output)


def check_outputs(outputs, bits=BITS):
    """Refuse outputs that do not rise with code by a plausible step.

    outputs maps codes to volts. Each output must lie above the one at the next lower code
    measured, and the average step is taken from the lowest to the highest code measured, at
    least 4 codes apart in a 4-bit search, because the noise of a short measurement can move a
    single step between neighbouring codes by a few millivolts.
    """
    for code, output in outputs.items():
        check_code(code, bits)
        check_output(code, output)
    codes = sorted(outputs)

    # Check the direction between neighbouring codes
    for lower, upper in zip(codes, codes[1:]):
        if outputs[upper] <= outputs[lower]:
            raise TrimError(f"output does not rise with code: {outputs[lower]:.4f} V at code {lower}, "
                            f"{outputs[upper]:.4f} V at code {upper}")

    # Check the average step
    if len(codes) < 2:
        return
    low, high = STEP_LIMITS_V
    step = (outputs[codes[-1]] - outputs[codes[0]]) / (codes[-1] - codes[0])
    if not low <= step <= high:
        raise TrimError(f"output rises {1e3 * step:.1f} mV a code from code {codes[0]} to code {codes[-1]}, "
                        f"outside {1e3 * low:.0f} to {1e3 * high:.0f} mV")


def search(measure, target=TARGET_V, bits=BITS):
    """Binary search for the code whose output lies nearest the target.

    A higher code gives a higher output. measure(code) sets the code and returns the mean
    output in volts. Returns the code and the outputs measured on the way, and raises
    TrimError on a measurement that is missing, implausible or out of order.
    """
    code = 0
    outputs = {}

    def take(trial):
        outputs[trial] = check_output(trial, measure(trial))
        check_outputs(outputs, bits)

    # Set each bit from the top while the output stays at or below the target
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        take(trial)
        if outputs[trial] <= target:
            code = trial

    # Take the code above when it lands nearer
    if code not in outputs:
        take(code)
    neighbour = code + 1
    if outputs[code] < target and neighbour < (1 << bits):
        if neighbour not in outputs:
            take(neighbour)
        if abs(outputs[neighbour] - target) < abs(outputs[code] - target):
            code = neighbour
    return code, outputs

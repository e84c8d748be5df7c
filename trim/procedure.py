"""ilmcap trim search."""

TARGET_V = 1.5
BITS = 4


def search(measure, target=TARGET_V, bits=BITS):
    """Binary search for the code whose output lies nearest the target.

    A higher code gives a higher output. measure(code) returns the mean output.
    Returns the code and the outputs measured on the way.
    """
    code = 0
    outputs = {}

    # Set each bit from the top while the output stays at or below the target
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        outputs[trial] = measure(trial)
        if outputs[trial] <= target:
            code = trial

    # Take the code above when it lands nearer
    if code not in outputs:
        outputs[code] = measure(code)
    neighbour = code + 1
    if outputs[code] < target and neighbour < (1 << bits):
        if neighbour not in outputs:
            outputs[neighbour] = measure(neighbour)
        if abs(outputs[neighbour] - target) < abs(outputs[code] - target):
            code = neighbour
    return code, outputs

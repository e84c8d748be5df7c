"""Trim code from a tester datalog."""

import argparse
import os
import sys

from .datalog import check_conditions, read_datalog
from .procedure import BITS, TrimError, check_outputs, search


def log(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


def select(records, device, path):
    """Return the record of device, or the only record when no device is named."""
    if device is None:
        if len(records) != 1:
            raise TrimError(f"{path} holds {len(records)} records; name the device with --device")
        return records[0]
    for record in records:
        if record.device == device:
            return record
    raise TrimError(f"{path} holds no record of device {device}")


def trim_record(record):
    """Run the search against one record and return the code and its output."""
    def measure(code):
        if code not in record.outputs:
            raise TrimError(f"the search asks for trim code {code}, which the record on line {record.line} lacks")
        log(f"{record.device}: code {code} gives {record.outputs[code]:.5f} V")
        return record.outputs[code]

    try:
        check_conditions(record)
        check_outputs(record.outputs, BITS)
        code, outputs = search(measure)
    except TrimError as error:
        raise TrimError(f"device {record.device}: {error}") from error
    return code, outputs[code]


def result_lines(record, code, output):
    return [f"device = {record.device}", f"trim_code = {code}", f"trim_bits = {code:0{BITS}b}",
            f"vout_v = {output:.5f}"]


def write_result(path, datalog, lines):
    """Write the result beside its final name, then rename it, so no half-written code is left."""
    partial = f"{path}.partial"
    with open(partial, "w") as handle:
        handle.write(f"# ilmcap trim code, written by python3 -m trim from {datalog}\n")
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim",
                                     description="Choose the trim code of one device from a tester datalog.")
    parser.add_argument("datalog", help="datalog file in the ilmcap trim datalog format")
    parser.add_argument("--device", help="device whose record to use; needed when the datalog holds several")
    parser.add_argument("--out", required=True, help="file to write the chosen code to")
    arguments = parser.parse_args(argv)

    # Refuse an output path on the datalog, which a refusal would remove
    if os.path.exists(arguments.out) and os.path.exists(arguments.datalog) and \
            os.path.samefile(arguments.out, arguments.datalog):
        parser.error("--out names the datalog itself")

    # Search the chosen record and write its code
    try:
        record = select(read_datalog(arguments.datalog), arguments.device, arguments.datalog)
        log(f"{record.device}: record on line {record.line}, {len(record.outputs)} codes measured")
        code, output = trim_record(record)
        lines = result_lines(record, code, output)
        write_result(arguments.out, arguments.datalog, lines)
    except (TrimError, OSError) as error:
        if isinstance(error, OSError):
            error = f"{error.filename or arguments.out}: {error.strerror}"
        log(f"refused: {error}")

        # Remove an earlier result at the output path, so that a refused device is never
        # fused with the code of the device before it
        for path in (arguments.out, f"{arguments.out}.partial"):
            try:
                if os.path.isfile(path):
                    os.unlink(path)
            except OSError as removal:
                log(f"cannot remove {path}: {removal.strerror}")
        log("no trim code written")
        return 1

    # Report the code
    print("\n".join(lines))
    log(f"{record.device}: trim code {code} written to {arguments.out}")
    return 0

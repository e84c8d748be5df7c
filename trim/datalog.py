"""Tester datalog of trim measurements."""

import re
from dataclasses import dataclass, field

from .procedure import LOAD_A, TEMP_C, VIN_V, TrimError

FORMAT_LINE = "ilmcap trim datalog 1"
COLUMNS = ("device", "vin_V", "temp_C", "load_uA", "code:vout_V")

# Conditions a record must have been taken at. After trim the output moves about 7 mV from
# 3.0 to 3.3 V, so these only catch a record taken at other conditions.
VIN_LIMITS_V = (VIN_V - 0.05, VIN_V + 0.05)
TEMP_LIMITS_C = (TEMP_C - 3.0, TEMP_C + 3.0)
LOAD_LIMITS_UA = (1e6 * LOAD_A - 1.0, 1e6 * LOAD_A + 1.0)

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
CODE = re.compile(r"^[+-]?\d+$")


class DatalogError(TrimError):
    pass


@dataclass
class Record:
    device: str
    vin_v: float
    temp_c: float
    load_ua: float
    line: int
    outputs: dict = field(default_factory=dict)


def parse_number(text, what, where):
    if not NUMBER.match(text):
        raise DatalogError(f"{where}: {what} {text!r} is not a number")
    return float(text)


def parse_record(fields, where, line):
    """Return the record that one line's fields hold."""
    if len(fields) < len(COLUMNS):
        raise DatalogError(f"{where}: {len(fields)} fields, where a record needs a device, vin_V, temp_C, "
                           f"load_uA and at least one code:vout_V")
    record = Record(fields[0], parse_number(fields[1], "vin_V", where), parse_number(fields[2], "temp_C", where),
                    parse_number(fields[3], "load_uA", where), line)
    for pair in fields[4:]:
        code_text, colon, output_text = pair.partition(":")
        if not colon or not CODE.match(code_text):
            raise DatalogError(f"{where}: {pair!r} is not a code:vout_V pair")
        code = int(code_text)
        if code in record.outputs:
            raise DatalogError(f"{where}: code {code} appears twice in the record of {record.device}")
        record.outputs[code] = parse_number(output_text, f"output at code {code}", where)
    return record


def read_datalog(path):
    """Return the records of a datalog file in file order."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatalogError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise DatalogError(f"{path}: not a text file ({error.reason})") from error

    records = []
    seen = {}
    format_found = columns_found = False
    for line_number, text in enumerate(lines, start=1):
        where = f"{path}:{line_number}"
        fields = text.split()
        if not fields or fields[0].startswith("#"):
            continue

        # Read the format line, then the column line
        if not format_found:
            if " ".join(fields) != FORMAT_LINE:
                raise DatalogError(f"{where}: expected the format line {FORMAT_LINE!r}, found {text.strip()!r}")
            format_found = True
            continue
        if not columns_found:
            if tuple(fields) != COLUMNS:
                raise DatalogError(f"{where}: expected the column line {' '.join(COLUMNS)!r}, "
                                   f"found {text.strip()!r}")
            columns_found = True
            continue

        # Read a record
        record = parse_record(fields, where, line_number)
        if record.device in seen:
            raise DatalogError(f"{where}: device {record.device} already has a record on line "
                               f"{seen[record.device]}")
        seen[record.device] = line_number
        records.append(record)

    if not format_found:
        raise DatalogError(f"{path}: no format line {FORMAT_LINE!r}")
    if not columns_found:
        raise DatalogError(f"{path}: no column line")
    if not records:
        raise DatalogError(f"{path}: no records")
    return records


def check_conditions(record):
    """Refuse a record taken away from the trim conditions."""
    for value, (low, high), name, unit in ((record.vin_v, VIN_LIMITS_V, "vin", "V"),
                                           (record.temp_c, TEMP_LIMITS_C, "temperature", "C"),
                                           (record.load_ua, LOAD_LIMITS_UA, "load", "uA")):
        if not low <= value <= high:
            raise DatalogError(f"{name} {value:g} {unit} is outside the trim conditions, {low:g} to {high:g} {unit}")

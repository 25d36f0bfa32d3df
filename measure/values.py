import csv
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ValuesError(ValueError):
    pass


# the spec/values.csv that signoff run and signoff sim leave, as (line number, record) pairs
def read_values_csv(path):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ValuesError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != COLUMNS:
        raise ValuesError(f"{path}: header is not {','.join(COLUMNS)}")
    records = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise ValuesError(f"{path}:{number}: {len(line)} fields, not {len(COLUMNS)}")
        records.append((number, dict(zip(COLUMNS, line))))
    return records

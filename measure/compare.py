import sys
from pathlib import Path

from measure.values import ValuesError, read_values_csv


class CompareError(ValueError):
    pass


def read_values(path):
    try:
        records = read_values_csv(path)
    except ValuesError as error:
        raise CompareError(str(error)) from None
    # a statistic row lists its judged figure first and then its greatest sample under one key
    values = {}
    for _, record in records:
        values.setdefault((record["row"], record["where"]), (record["value"], record["unit"]))
    if not values:
        raise CompareError(f"{path}: no values")
    return values


def side_by_side(schematic, extracted):
    lines = ["| row | where | schematic | extracted | extracted - schematic | unit |",
             "|---|---|---|---|---|---|"]
    for key in sorted(set(schematic) | set(extracted)):
        row, where = key
        before, unit = schematic.get(key, ("", ""))
        after, unit_after = extracted.get(key, ("", unit))
        unit = unit or unit_after
        try:
            difference = f"{float(after) - float(before):.4g}"
        except ValueError:
            difference = ""
        lines.append(f"| {row} | {where} | {before} | {after} | {difference} | {unit} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.compare SCHEMATIC_FOLDER EXTRACTED_FOLDER", file=sys.stderr)
        return 2
    merged = []
    for folder in arguments:
        files = sorted(Path(folder).glob("*.csv"))
        if not files:
            raise CompareError(f"{folder}: no values files")
        values = {}
        for path in files:
            values.update(read_values(path))
        merged.append(values)
    print(side_by_side(*merged))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import re
import sys
from pathlib import Path

TONES = {"1.0": "1g", "1.7": "1g7", "2.5": "2g5"}
FORMS = (("model", "iip3"), ("DC with common-source nodes", "iip3_source"), ("DC form", "iip3_dc"))


class ModelTwoToneError(ValueError):
    pass


def parse_case(text):
    corner, _, level = text.partition(":")
    try:
        return corner, float(level)
    except ValueError:
        raise ModelTwoToneError(f"case '{text}' is not CORNER:DBM") from None


def run_name(folder, corner, level):
    return Path(folder) / f"{corner}_{level:g}"


# transistor IIP3 at -20 dBm a tone, or at the level of the run, by lower tone
def read_twotone(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelTwoToneError(str(error)) from None
    figures = {}
    for tone, iip3 in re.findall(r"^twotone \S+ .*\btone_ghz=([\d.]+):.*?\biip3_dbm=([-\d.eE+]+)", text, re.MULTILINE):
        figures[f"{float(tone):.1f}"] = float(iip3)
    if not figures:
        raise ModelTwoToneError(f"{path}: no two-tone figures")
    return figures


def read_model(folder):
    logs = sorted(Path(folder).glob("spec/model/*/command.log"))
    if len(logs) != 1:
        raise ModelTwoToneError(f"{folder}: {len(logs)} model logs, one expected")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", logs[0].read_text(), re.MULTILINE):
        figures[name] = float(value)
    if not figures:
        raise ModelTwoToneError(f"{logs[0]}: no model figures")
    return figures


def rows(folder, cases):
    table = []
    for corner, level in cases:
        run = run_name(folder, corner, level)
        transistor = read_twotone(f"{run}.twotone.log")
        model = read_model(f"{run}.model")
        if model.get("tone_dbm") != level:
            raise ModelTwoToneError(f"{run}.model ran at {model.get('tone_dbm')} dBm, not {level:g} dBm")
        for tone, label in TONES.items():
            if tone not in transistor:
                raise ModelTwoToneError(f"{run}.twotone.log has no run at {tone} GHz")
            figures = []
            for _, prefix in FORMS:
                name = f"{prefix}_{label}_hi_dbm"
                if name not in model:
                    raise ModelTwoToneError(f"{run}.model printed no {name}")
                figures.append(model[name])
            table.append((corner, level, tone, transistor[tone], figures, run.name))
    return table


def markdown(table):
    header = ["corner", "tone (dBm)", "lower tone (GHz)", "transistors (dBm)"]
    for title, _ in FORMS:
        header += [f"{title} (dBm)", f"{title} error (dB)"]
    header.append("run")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for corner, level, tone, transistor, figures, run in table:
        cells = [corner, f"{level:g}", tone, f"{transistor:.2f}"]
        for value in figures:
            cells += [f"{value:.2f}", f"{value - transistor:+.2f}"]
        cells.append(run)
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m measure.model_twotone FOLDER CORNER:DBM ...", file=sys.stderr)
        return 2
    try:
        table = rows(arguments[0], [parse_case(text) for text in arguments[1:]])
    except ModelTwoToneError as error:
        print(f"model_twotone: {error}", file=sys.stderr)
        return 1
    print(markdown(table))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

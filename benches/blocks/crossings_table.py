import argparse
import csv
import sys
import tomllib
from pathlib import Path

BLOCKS = [
    ("Converter operating point", ["v2i_dc"]),
    ("Converter loop and start-up", ["v2i_loop", "v2i_startup"]),
    ("Output amplifier", ["tia_dc", "tia_loop", "tia_step"]),
    ("Array and drivers", ["array_dc", "driver_tran"]),
    ("Resistor pair", ["rpair_ratio"]),
]


def load_config(path):
    config = tomllib.loads(Path(path).read_text())
    included = config.get("include")
    if included:
        parent = load_config(Path(included))
        for key in ("corner", "spec"):
            config[key] = parent.get(key, []) + config.get(key, [])
    return config


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for record in reader:
            key = (record["row"], record["where"])
            if key in values:
                raise ValueError(f"{path}: two values for {key[0]} at {key[1]}")
            values[key] = float(record["value"])
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def describe(corner):
    passives = corner.get("res", "typical")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}"


def bound_text(bound):
    low, high = bound.get("min"), bound.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return "no bound"


def misses(value, bound):
    low, high = bound.get("min"), bound.get("max")
    return (low is not None and value < low) or (high is not None and value > high)


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description="RST table of the crossing runs")
    parser.add_argument("values", help="spec/values.csv of the crossings run")
    parser.add_argument("--config", default="benches/blocks/crossings.toml")
    parser.add_argument("--bounds", nargs="+", default=["signoff/idac.toml", "signoff/idac_rpair.toml"])
    args = parser.parse_args()

    crossings = load_config(args.config)
    bounds = {row["name"]: row for path in args.bounds for row in load_config(path)["spec"]
              if "min" in row or "max" in row}
    values = read_values(args.values)
    corners = crossings["corner"]
    rows = crossings["spec"]

    known = {corner["name"] for corner in corners}
    strays = sorted({where for _, where in values if where not in known})
    if strays:
        raise ValueError(f"values at corners that the configuration does not name: {', '.join(strays)}")

    # GROUP ROWS BY BLOCK
    groups = []
    placed = set()
    for title, benches in BLOCKS:
        members = [row for row in rows if row["figure"].split(".")[0] in benches]
        placed.update(row["name"] for row in members)
        groups.append((title, members))
    for row in rows:
        if row["name"] not in placed:
            groups.append((row["figure"].split(".")[0], [row]))

    # TABLES
    out = []
    failures = []
    for title, members in groups:
        if not members:
            continue
        header = ["Corner"]
        for row in members:
            unit = f" ({row['unit']})" if row.get("unit") else ""
            header.append(f"{row['name']}{unit}, {bound_text(bounds.get(row['name'], {}))}")
        body = []
        for corner in corners:
            cells = [f"{corner['name']} ({describe(corner)})"]
            for row in members:
                value = values.get((row["name"], corner["name"]))
                bound = bounds.get(row["name"], {})
                if value is None:
                    cells.append("**missing**")
                    failures.append(f"{row['name']} at {corner['name']}: no value")
                elif misses(value, bound):
                    cells.append(f"**{value:.3g} (fail)**")
                    failures.append(f"{row['name']} at {corner['name']}: {value:.3g} against {bound_text(bound)}")
                else:
                    cells.append(f"{value:.3g}")
            body.append(cells)
        out += list_table(title, header, body)

    if failures:
        out.append(f"Values that miss the bound of the row of the same name in {' or '.join(args.bounds)}:")
        out.append("")
        out += [f"- {failure}" for failure in failures]
    else:
        out.append(f"Every value meets the bound of the row of the same name in {' or '.join(args.bounds)}.")
    print("\n".join(out))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings_table: {error}")

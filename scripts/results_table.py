#!/usr/bin/env python3
"""Results tables of a signoff report, spliced into a document"""

import json
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: written by scripts/results_table.py -->"
END = "<!-- end of results table -->"
STATUS = {"pass": "met", "fail": "missed", "open": "open", "n/a": "n/a"}

# where each bench's figures come from
SOURCES = {
    "pattern": "schematic, extracted column",
    "active": "schematic, extracted column",
    "wake": "schematic, extracted column",
    "offset": "schematic bias, extracted column",
    "sa_bias": "schematic, extracted column",
    "butterfly": "schematic",
    "cell_mc": "schematic",
    "rail_loop": "schematic",
    "vssa": "schematic",
    "rail_mc": "schematic, under mismatch",
    "wake_mc": "schematic, extracted column, under mismatch",
    "model": "model, from block runs of the schematic and the extracted column",
    "logic": "RTL and gate netlist in Icarus",
    "flow": "routed layout, OpenSTA",
}


def rows_of(config):
    """Every [[spec]] row, from the configuration and its includes."""
    rows = {}
    data = tomllib.loads(config.read_text())
    include = data.get("include")
    if include:
        rows.update(rows_of(Path(include)))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def table(report, rows, pending):
    lines = ["| Row | What it holds | Result | Source | Status |", "|---|---|---|---|---|"]
    for item in report["checks"]["spec"]["items"]:
        name = item["name"]
        status = STATUS.get(item["status"], item["status"])
        row = rows.get(name, {})
        if row.get("stretch"):
            status = f"stretch, {status}"
        elif status == "missed" and any(key.endswith(f":{name}") for key in pending):
            status = "missed, in signoff/pending"
        text = item.get("text", "").replace("|", "\\|")
        bench = row.get("figure", "").split(".")[0]
        source = SOURCES.get(bench)
        if source is None:
            raise SystemExit(f"results_table: no source is known for the bench of row {name}")
        about = row.get("about", "").replace("|", "\\|")
        lines.append(f"| {name} | {about} | {text} | {source} | {status} |")
    for item in report["checks"].get("faults", {}).get("items", []):
        lines.append(f"| fault {item['name']} | planted fault | {item.get('text', '')} | | "
                     f"{'caught' if item['status'] == 'pass' else 'not caught'} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: results_table.py REPORT_JSON CONFIG PENDING DOCUMENT")
    report = json.loads(Path(sys.argv[1]).read_text())
    rows = rows_of(Path(sys.argv[2]))
    pending = [line.split()[0] for line in Path(sys.argv[3]).read_text().splitlines()
               if line.strip() and not line.startswith("#")]
    document = Path(sys.argv[4])
    text = document.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.DOTALL)
    if not pattern.search(text):
        raise SystemExit(f"results_table: {document} has no results table markers")
    block = f"{BEGIN}\n{table(report, rows, pending)}\n{END}"
    document.write_text(pattern.sub(lambda match: block, text))
    print(f"results_table: wrote {len(report['checks']['spec']['items'])} rows into {document}")


if __name__ == "__main__":
    main()

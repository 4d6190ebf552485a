#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seqflow}
work=$(mkdir -p "$work" && cd "$work" && pwd)/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}"

# make's timestamps don't see a changed config: start clean
rm -rf "$work"
mkdir -p "$work"

fail() {
  echo "seqflow: error: $*" >&2
  exit 1
}

# stock flow to the final layout and its DRC, work folders outside the sources
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" SEQFLOW_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 finish drc > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "flow failed, see $work/flow.log"
fi

# figures from the final reports, both corners in one session
python3 - "$work" <<'PY' || fail "figures not read"
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

work = Path(sys.argv[1])
logs = work / "logs/ihp-sg13g2/gusq_seq/base"
reports = work / "reports/ihp-sg13g2/gusq_seq/base"

def metric(name, key):
    value = json.loads((logs / name).read_text())[key]
    if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) > 1e3:
        sys.exit(f"seqflow: {key} in {name} is {value!r}")
    return value

# The chip's density rules are left out of the count: they are met by the
# chip's fill, and the kit's fill has no Activ or GatPoly for a macro to meet
# them alone.
def drc_markers():
    database = ElementTree.parse(reports / "6_drc.lyrdb").getroot()
    about = {category.findtext("name"): category.findtext("description") or ""
             for category in database.find("categories")}
    counts = {"drc": 0, "density": 0}
    for item in database.find("items"):
        name = item.findtext("category").strip("'")
        chip = re.search(r"density|coverage ratio", about.get(name, ""), re.IGNORECASE)
        counts["density" if chip else "drc"] += 1
    return counts

# routing and antenna markers, layout DRC, slew, capacitance and fanout
drc = drc_markers()
print(f"chip density markers not counted: {drc['density']}", file=sys.stderr)
parts = {
    "route": metric("5_2_route.json", "detailedroute__route__drc_errors"),
    "antenna": metric("5_2_route.json", "detailedroute__antenna__violating__nets"),
    "drc": drc["drc"],
    "slew": metric("6_report.json", "finish__timing__drv__max_slew"),
    "cap": metric("6_report.json", "finish__timing__drv__max_cap"),
    "fanout": metric("6_report.json", "finish__timing__drv__max_fanout"),
}
print(" ".join(f"{name} {count}" for name, count in parts.items()), file=sys.stderr)

# worst over both corners, every check
setup = metric("6_report.json", "finish__timing__setup__ws")
hold = metric("6_report.json", "finish__timing__hold__ws")

print(f"violations = {int(sum(parts.values()))}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
PY

#!/usr/bin/env bash
# Project tests, CI sample and sign-off
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
jobs=${PADMODELS_JOBS:-$(nproc)}

# Check the kinds and gates of the open items before the long runs
echo "check: kinds and gates of signoff/pending"
.venv/bin/python -m padmodels.checks.pending --pending signoff/pending --config signoff/sg13g2_io.toml --no-report

# Run the unit and bench tests
echo "check: unit and bench tests"
set +e
.venv/bin/python -m pytest
status=$?
set -e
if [ "$status" -ne 0 ]; then
  echo "check: pytest exited with $status" >&2
  exit 1
fi

# Characterise the CI sample and the pad ring's input pad
echo "check: characterising the CI sample"
rm -rf build/lib build/ring
.venv/bin/padmodels run -j "$jobs" \
  --pad sg13g2_IOPadOut4mA --pad sg13g2_IOPadOut16mA --pad sg13g2_IOPadTriOut4mA --pad sg13g2_IOPadInOut30mA \
  --corner typ --corner slow --corner fast
echo "check: characterising the pad ring's input pad"
.venv/bin/padmodels run -j "$jobs" --pad sg13g2_IOPadIn --corner typ --corner slow --corner fast --lib build/ring/lib

# Map the pad ring at every corner and read its SPEF and SDF back; a Yosys error or an OpenSTA warning stops CI
echo "check: pad ring mapped by Yosys, with its SPEF and SDF read back by OpenSTA"
.venv/bin/padmodels paths --no-spice --corner typ --corner slow --corner fast --build build/paths

# Compare every default arc with its conditional arcs
echo "check: default arcs of the written libraries"
.venv/bin/python -m padmodels.arcs check-default build/lib/*/*.lib

# Judge the written libraries
echo "check: signoff run signoff/sg13g2_io.toml"
set +e
signoff run signoff/sg13g2_io.toml | tee build/signoff.sg13g2_io.txt
verdict=${PIPESTATUS[0]}
set -e

# Write the kit comparison's medians and histograms
echo "check: kit comparison report"
.venv/bin/padmodels compare --corner typ --corner slow --corner fast --report build/reports | grep -v " = "

echo "check: open items in signoff/pending"
cat signoff/pending

# Judge the open items against the report that signoff has just written
echo "check: rules of signoff/pending against report.json"
set +e
.venv/bin/python -m padmodels.checks.pending --pending signoff/pending --config signoff/sg13g2_io.toml --report build/signoff/sg13g2_io/report.json
pending_status=$?
set -e
last=$(tail -n 1 build/signoff.sg13g2_io.txt)
case "$last" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$verdict" -eq 0 ] || { echo "check: signoff exited with $verdict" >&2; exit 1; } ;;
  *) echo "check: sign-off did not pass: $last" >&2; exit 1 ;;
esac
if [ "$pending_status" -ne 0 ]; then
  echo "check: signoff/pending breaks its rules" >&2
  exit 1
fi
echo "check: done, $last"

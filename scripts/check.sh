#!/usr/bin/env bash
# Project tests, CI sample and sign-off
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
jobs=${PADMODELS_JOBS:-$(nproc)}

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

# Characterise the CI sample
echo "check: characterising the CI sample"
rm -rf build/lib
.venv/bin/padmodels run -j "$jobs" \
  --pad sg13g2_IOPadOut4mA --pad sg13g2_IOPadOut16mA \
  --corner typ --corner slow --corner fast

# Judge the written libraries
echo "check: signoff run signoff/sg13g2_io.toml"
set +e
signoff run signoff/sg13g2_io.toml | tee build/signoff.sg13g2_io.txt
verdict=${PIPESTATUS[0]}
set -e
echo "check: open items in signoff/pending"
cat signoff/pending
last=$(tail -n 1 build/signoff.sg13g2_io.txt)
case "$last" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$verdict" -eq 0 ] || { echo "check: signoff exited with $verdict" >&2; exit 1; } ;;
  *) echo "check: sign-off did not pass: $last" >&2; exit 1 ;;
esac
echo "check: done, $last"

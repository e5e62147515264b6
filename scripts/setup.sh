#!/usr/bin/env bash
# Project set-up: Debian packages and the Python environment
set -euo pipefail
cd "$(dirname "$0")/.."

# Install Debian packages
if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
  missing=""
  for package in coreutils patch python3-venv; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
  done
  if [ -n "$missing" ]; then
    echo "setup: installing$missing"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
  fi
fi

# Check the tools that the project runs
for tool in ngspice stdbuf patch signoff yosys sta; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: PDK_ROOT has no ihp-sg13g2 kit" >&2; exit 1; }

# Make the Python environment
python=${PADMODELS_PYTHON:-python3}
if [ ! -x .venv/bin/python ]; then
  echo "setup: making .venv with $($python --version)"
  "$python" -m venv .venv
fi
.venv/bin/python -m pip install -q --disable-pip-version-check -e '.[test,plot]'

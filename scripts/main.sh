#!/usr/bin/env bash
# Characterise the default pad
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
.venv/bin/padmodels run "$@"

#!/usr/bin/env bash
# The project's own tests (measurement code); see tests/run_tests.py.
set -euo pipefail
cd "$(dirname "$0")/.."
exec python3 tests/run_tests.py

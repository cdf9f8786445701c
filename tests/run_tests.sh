#!/usr/bin/env bash
# Measurement tests
set -euo pipefail
cd "$(dirname "$0")/.."
exec python3 tests/run_tests.py

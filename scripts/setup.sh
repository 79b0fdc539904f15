#!/usr/bin/env bash
# Set up a fresh machine for the benches and tests
set -euo pipefail

# Check the tools that the machine image provides
for tool in ngspice signoff; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH; it comes with the machine image and cannot be installed here" >&2
    exit 1
  fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
  echo "setup: the ihp-sg13g2 kit is not under PDK_ROOT" >&2
  exit 1
fi

# Install system packages that are missing
missing=""
for package in make patch; do
  command -v "$package" >/dev/null || missing="$missing $package"
done
command -v iverilog >/dev/null && command -v vvp >/dev/null || missing="$missing iverilog"
if [ -n "$missing" ]; then
  echo "setup: apt-get install$missing"
  apt-get update -q && apt-get install -y -q $missing
fi

# Install Python packages
echo "setup: pip install -r requirements.txt"
python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

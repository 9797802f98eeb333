#!/bin/sh
# Tools the build and the tests call; tcllib and ngspice come from Debian where missing
set -e
missing=""
if ! command -v patch >/dev/null 2>&1 && command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
    apt-get update -qq && apt-get install -y -qq patch >/dev/null
fi
for tool in tclsh ngspice xschem magic klayout patch; do
    command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
"${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null || missing="$missing python-klayout"
if ! echo 'package require math::complexnumbers; package require tcltest 2' | tclsh >/dev/null 2>&1; then
    if command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
        apt-get update -qq && apt-get install -y -qq tcllib >/dev/null
    fi
    echo 'package require math::complexnumbers; package require tcltest 2' | tclsh >/dev/null 2>&1 \
        || missing="$missing tcllib"
fi
if [ -n "$missing" ]; then
    echo "setup: missing$missing" >&2
    exit 1
fi
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
mkdir -p "${HOME:-/tmp}/.xschem"

#!/usr/bin/env bash
set -euo pipefail

top=$1
figure=$2
shift 2
out=${SIGNOFF_DIR:?}

iverilog -g2012 -Wall -I tests/rtl -s "$top" -o "$out/$top.vvp" rtl/pa_test_seq.sv "$@"
vvp -n "$out/$top.vvp" | tee "$out/$top.log"

if ! grep -Eq "^$figure = [0-9]+$" "$out/$top.log"; then
    echo "$top: the run ended without its $figure line" >&2
    exit 1
fi

#!/bin/bash
# usage: run.sh logic_bench|logic_reset FOLDER
set -euo pipefail

name=$1
folder=$2
mkdir -p "$folder"

if ! iverilog -g2012 -Wall -s "$name" -o "$folder/$name.vvp" rtl/jamb_tap_logic.sv "tests/logic/$name.sv" > "$folder/$name.compile.log" 2>&1; then
    cat "$folder/$name.compile.log" >&2
    echo "$name did not compile" >&2
    exit 1
fi

vvp -n "$folder/$name.vvp" | tee "$folder/$name.log"

# a run cut short prints no count
if ! grep -Eq '^(failures|unknown_outputs) = [0-9]+$' "$folder/$name.log"; then
    echo "$name ended without its count" >&2
    exit 1
fi

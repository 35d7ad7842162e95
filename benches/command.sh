#!/usr/bin/env bash
# Runs a command bench by hand at one corner, with the variables signoff sets:
# benches/command.sh SCRIPT [CORNER] [FOLDER]
set -eu
[ $# -ge 1 ] || { echo "usage: benches/command.sh SCRIPT [CORNER] [FOLDER]" >&2; exit 2; }
script=$1; corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
header=$("$root/benches/lib/header.sh" "$corner")
# The bank as the loop configuration simulates it: extracted from its layout
bank=$root/build/extracted/bank_reduced.spice
[ -f "$bank" ] || { echo "command.sh: no $bank; run make extract" >&2; exit 1; }
folder=$(realpath -m "${3:-$root/build/run/$(basename "$script" .sh)_$corner}")

mkdir -p "$folder"
printf "%s\n" "$header" > "$folder/header.spice"
{
  for cell in "$root"/analog/*.sp; do
    case $(basename "$cell") in pll.sp|bank.sp) ;; *) cat "$cell" ;; esac
  done
  cat "$bank"
} > "$folder/cells.spice"
cp "$root/benches/lib/spiceinit" "$folder/.spiceinit"
vdd=$(sed -n '/^\.param vdd=/s/.*=//p' "$folder/header.spice")
temp=$(grep '^\.temp' "$folder/header.spice" | while read -r _ value _; do echo "$value"; done)
cd "$root"
SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SPICE_USERINIT_DIR=$folder PDK=ihp-sg13g2 \
  bash -e -o pipefail "$root/$script"

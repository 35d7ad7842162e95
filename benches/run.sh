#!/usr/bin/env bash
# Runs a bench deck by hand at one corner: benches/run.sh DECK [CORNER] [FOLDER]
# The deck carries no models. The copy run here gets the corner's header after
# its title line, and its relative includes and $ROOT are made absolute.
set -eu
deck=$(realpath "$1"); corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${3:-$root/build/run/$(basename "$deck" .sp)_$corner}
mkdir -p "$folder"
cp "$root/benches/lib/spiceinit" "$folder/.spiceinit"
here=$(dirname "$deck")
{
  head -n 1 "$deck"
  "$root/benches/lib/header.sh" "$corner"
  tail -n +2 "$deck" | sed -E \
    -e "s#\\\$\\{?ROOT\\}?#$root#g" \
    -e "s#^(\\.[iI][nN][cC][a-zA-Z]*[[:space:]]+['\"]?)([^/'\"\$][^'\"[:space:]]*)#\\1$here/\\2#"
} > "$folder/deck.sp"
cd "$folder"
export PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$folder" ROOT="$root"
if ! ngspice -b deck.sp > run.log 2>&1; then tail -n 20 run.log >&2; exit 1; fi
if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' run.log; then
  grep -iE '^(error|fatal)|aborted|timestep too small' run.log | head >&2; exit 1
fi
grep -E '^[A-Za-z_][A-Za-z_0-9]* *= *[-+0-9.eE]+ *$' run.log || true

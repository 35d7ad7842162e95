#!/usr/bin/env bash
# Runs a bench deck by hand at one corner: benches/run.sh DECK [CORNER] [FOLDER]
# The deck carries no models. The copy run here gets the corner's header after
# its title line, and its relative includes and $ROOT are made absolute.
# Measures that the deck expects to fail are named in MAY_FAIL, and
# MISMATCH_SEED=K runs it with the kit's mismatch at seed K.
set -eu
[ $# -ge 1 ] || { echo "usage: benches/run.sh DECK [CORNER] [FOLDER]" >&2; exit 2; }
deck=$(realpath "$1"); corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
header=$("$root/benches/lib/header.sh" "$corner" ${MISMATCH_SEED:+"$MISMATCH_SEED"})
name=$(basename "$deck" .sp)
folder=$(realpath -m "${3:-$root/build/run/${name}_$corner}")

mkdir -p "$folder"
cp "$root/benches/lib/spiceinit" "$folder/.spiceinit"
here=$(dirname "$deck")
{
  head -n 1 "$deck"
  printf "%s\n" "$header"
  tail -n +2 "$deck" | sed -E \
    -e "s#\\\$\\{?ROOT\\}?#$root#g" \
    -e "s#^(\\.[iI][nN][cC][a-zA-Z]*[[:space:]]+['\"]?)([^/'\"\$][^'\"[:space:]]*)#\\1$here/\\2#"
} > "$folder/$name.sp"

export PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$folder" ROOT="$root"
source "$root/benches/lib/ngspice.sh"
simulate "$folder/$name.sp" ${MAY_FAIL:-}
grep -E '^[A-Za-z_][A-Za-z_0-9]* *= *[-+0-9.eE]+ *$' "$folder/$name.log" || true

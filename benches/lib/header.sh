#!/usr/bin/env bash
# Model header for running a deck by hand at a locked corner or a crossing,
# benches/lib/header.sh [CORNER] [SEED], with the kit's mismatch when a seed is
# given. Under signoff the same lines come from $SIGNOFF_HEADER.
set -eu
corner=${1:-tt}
seed=${2:-}

# LOCKED CORNERS
#         mos  passive  dio  vdd   temp
locked='
tt        tt   typ      tt   1.2   27
ss_hot    ss   wcs      ss   1.14  125
ff_cold   ff   bcs      ff   1.26  -40'

# CROSSINGS
crossings='
ss_cold_wcs     ss  wcs  ss  1.14  -40
ss_cold_bcs     ss  bcs  ss  1.14  -40
ff_hot_low      ff  bcs  ff  1.14  125
ff_hot_low_wcs  ff  wcs  ff  1.14  125
ss_bcs          ss  bcs  ss  1.14  125
ff_wcs          ff  wcs  ff  1.26  -40'

names() {  # table: the first word of each row, on one line
  local first rest list=()
  while read -r first rest; do [ -z "$first" ] || list+=("$first"); done <<< "$1"
  echo "${list[*]}"
}

row=
while read -r name rest; do
  if [ "$name" = "$corner" ]; then row="$name $rest"; break; fi
done <<< "$locked$crossings"
if [ -z "$row" ]; then
  {
    echo "header.sh: unknown corner '$corner'"
    echo "  locked corners: $(names "$locked")"
    echo "  crossings: $(names "$crossings")"
  } >&2
  exit 2
fi
read -r _ mos passive dio vdd temp <<< "$row"

# MISMATCH
# The diode library has no mismatch sections, so dio keeps its corner.
mismatch=
if [ -n "$seed" ]; then
  if ! [[ $seed =~ ^[1-9][0-9]{0,8}$ ]]; then
    echo "header.sh: mismatch seed '$seed' is not a whole number from 1 up" >&2
    exit 2
  fi
  mismatch=_mismatch
fi

models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
cat <<END
.lib $models/cornerMOSlv.lib mos_$mos$mismatch
.lib $models/cornerMOShv.lib mos_$mos$mismatch
.lib $models/cornerRES.lib res_$passive$mismatch
.lib $models/cornerCAP.lib cap_$passive$mismatch
.lib $models/cornerHBT.lib hbt_$passive$mismatch
.lib $models/cornerDIO.lib dio_$dio
.include $models/sg13g2_bondpad.lib
.option seed=${seed:-1}
.temp $temp
.param vdd=$vdd
END

#!/usr/bin/env bash
# Model header for running a deck by hand at a locked corner or a crossing.
# Under signoff the same lines come from $SIGNOFF_HEADER.
set -eu
corner=${1:-tt}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  tt)      mos=tt; passive=typ; dio=tt; vdd=1.2;  temp=27 ;;
  ss_hot)  mos=ss; passive=wcs; dio=ss; vdd=1.14; temp=125 ;;
  ff_cold) mos=ff; passive=bcs; dio=ff; vdd=1.26; temp=-40 ;;

  # CROSSINGS
  ss_cold_wcs) mos=ss; passive=wcs; dio=ss; vdd=1.14; temp=-40 ;;
  ss_cold_bcs) mos=ss; passive=bcs; dio=ss; vdd=1.14; temp=-40 ;;
  ff_hot_low)  mos=ff; passive=bcs; dio=ff; vdd=1.14; temp=125 ;;
  ff_hot_low_wcs) mos=ff; passive=wcs; dio=ff; vdd=1.14; temp=125 ;;
  ss_bcs)      mos=ss; passive=bcs; dio=ss; vdd=1.14; temp=125 ;;
  ff_wcs)      mos=ff; passive=wcs; dio=ff; vdd=1.26; temp=-40 ;;
  *) echo "header.sh: unknown corner $corner" >&2; exit 2 ;;
esac
cat <<END
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$passive
.lib $models/cornerCAP.lib cap_$passive
.lib $models/cornerHBT.lib hbt_$passive
.lib $models/cornerDIO.lib dio_$dio
.include $models/sg13g2_bondpad.lib
.option seed=1
.temp $temp
.param vdd=$vdd
END

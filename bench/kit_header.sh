#!/bin/sh
# Kit model header for standalone decks

corner=${1:-tt}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
    tt) mos=tt; passive=typ ;;
    ss) mos=ss; passive=wcs ;;
    ff) mos=ff; passive=bcs ;;
    *) echo "kit_header.sh: unknown corner $corner" >&2; exit 1 ;;
esac

echo ".lib $models/cornerMOSlv.lib mos_$mos"
echo ".lib $models/cornerMOShv.lib mos_$mos"
echo ".lib $models/cornerRES.lib res_$passive"
echo ".lib $models/cornerCAP.lib cap_$passive"
echo ".lib $models/cornerHBT.lib hbt_$passive"
echo ".lib $models/cornerDIO.lib dio_$mos"

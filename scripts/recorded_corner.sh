#!/bin/sh
# Corner of a recorded deck

# pick the corner
case "$2" in
  ff) mos=mos_ff res=res_bcs cap=cap_bcs hbt=hbt_bcs dio=dio_ff temp=85 vdd=1.32 vret=0.73 ;;
  ss) mos=mos_ss res=res_wcs cap=cap_wcs hbt=hbt_wcs dio=dio_ss temp=0 vdd=1.08 vret=0.67 ;;
  *) echo "usage: recorded_corner.sh DECK ff|ss > OUT" >&2; exit 2 ;;
esac

# swap models, temperature and supplies of the tt deck
echo "recorded_corner: $1 at $2" >&2
sed -e "s/lib mos_tt/lib $mos/; s/lib res_typ/lib $res/; s/lib cap_typ/lib $cap/" \
    -e "s/lib hbt_typ/lib $hbt/; s/lib dio_tt/lib $dio/; s/^\.temp 25/.temp $temp/" \
    -e "s/^\* load the tt models/* load the $2 models/" \
    -e "s/^\.param vdd=1.2 vret=0.7/.param vdd=$vdd vret=$vret/" "$1"

.subckt bitline_clamp bl blb off vss
* Holds both bitlines of a column at ground while the header is off. Without
* it, a bitline that follows the collapsing periphery rail stops near the
* precharge PMOS threshold and hands its charge back to the rail, which then
* rises again once the rail is released from ground. The gate is the header's
* own always-on gate signal, so the clamps let go as the header turns on and
* never fight the precharge.
* Minimum width and length: about 50 uA empties a 30 fF bitline in about a
* nanosecond, and the drain adds well under 1 fF to the bitline.
xn_bl bl off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn_blb blb off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends bitline_clamp

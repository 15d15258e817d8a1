.subckt sense_timing sae_go wl_en trim0 trim1 rbl rwl_base rwl_trim0 rwl_trim1 rwl_spare sae vddp vss
* enable path
* The row decoder's two holding stages are left out, so that the replica wordline leads the
* selected one by about the detector and driver delay. With the full copy, sae came 0.18 ns
* later and the default code split 433 mV instead of 217 mV (column testbench, typical).
* The first stage is a nand of sae_go and wl_en, so the replica wordline never starts ahead of
* the read wordline's enable. The controller's cells send sae_go out first on some reads, by an
* amount that depends on which way its two toggles move.
* wl_en, normally the later, is next to the output, and the stack is sized so that with sae_go
* already high a rising wl_en starts the replica as soon as sae_go did through the inverter that
* this nand replaced. Both rising together, as from the co-simulated controller, start it a
* little later
xn1a go_n wl_en go_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xn1b go_x sae_go vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xp1a go_n wl_en vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xp1b go_n sae_go vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xn2 go go_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2 go go_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
* this load shortens the lead, so that trim 0 keeps over 100 mV of split at fast_hot
xnload vss go vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpload vddp go vddp vddp sg13_lv_pmos w=2u l=0.13u ng=1

* predecoder nand, the other inputs held on
xnsa sel_n go sel_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnsb sel_x vddp sel_y vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnsc sel_y vddp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpsa sel_n go vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpsb sel_n vddp vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpsc sel_n vddp vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1

* trim decode in the row nors: a high disable input keeps its group's wordline at ground,
* so a higher code leaves fewer replica cells on and waits for more split
xgroup_base sel_n vss rwl_base vddp vss replica_wordline cells=2
xgroup_trim0 sel_n trim0 rwl_trim0 vddp vss replica_wordline cells=1
xgroup_trim1 sel_n trim1 rwl_trim1 vddp vss replica_wordline cells=2
xgroup_spare sel_n vddp rwl_spare vddp vss replica_wordline cells=11

* detector, tripping above half supply: with a 2u PMOS the default code split 250.4 mV at
* fs_hot and 206.0 mV at sf_cold on the column testbench, against 221.6 and 188.6 mV with 3u
xndet fire rbl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdet fire rbl vddp vddp sg13_lv_pmos w=3u l=0.13u ng=1

* sae driver, fanout near 4 into about 0.25 pF
xnb1 drive fire vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpb1 drive fire vddp vddp sg13_lv_pmos w=8u l=0.13u ng=4
xnb2 sae drive vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xpb2 sae drive vddp vddp sg13_lv_pmos w=24u l=0.13u ng=12
.ends sense_timing

.subckt replica_wordline sel_n disable rwl vddp vss cells=1
* row nor, the row decoder's sizes with the disable on the rail side
xpa row_x disable vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb row sel_n row_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xna row sel_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb row disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* wordline driver, the row decoder's sizes
xn1 rwl_n row vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp1 rwl_n row vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xn2 rwl rwl_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xp2 rwl rwl_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

* the rest of a wordline's load: 32 access gates and the clamp less the group's own gates, and the wire
xload vss rwl vss vss sg13_lv_nmos w={4.95u - cells * 0.3u} l=0.13u ng=1
xwire rwl vss cap_cmim w=2.6u l=2.6u
.ends replica_wordline

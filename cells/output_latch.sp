.subckt output_latch out outb sae q vddp vss
* detectors
* each pull-up is on the rail, not on the opposite output: the winning output dips to about
* 0.65 V while the pair regenerates and recovers slowly through the long pull-ups, and a detector
* sourced from it held the set stack below threshold for over a nanosecond at slow_cold
xfell_out_p fell_out out vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1
xfell_out_n fell_out out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xfell_outb_p fell_outb outb vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1
xfell_outb_n fell_outb outb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* interlock
* a rail detector trips above 0.5 V at 1.2 and 1.32 V, so both can assert while the outputs rest
* at mid-rail; each stack also needs the opposite detector low, which leaves both stacks off then
xkept_out_p kept_out fell_out vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1
xkept_out_n kept_out fell_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkept_outb_p kept_outb fell_outb vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1
xkept_outb_n kept_outb fell_outb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* set and reset only while sae is high, three high so wider
* wider detectors, stacks or storage pull-ups read up to 0.2 ns sooner at slow_cold, but pull the
* periphery rail more than 100 mV down during the read
xset_data hold_n fell_outb set_middle vss sg13_lv_nmos w=1u l=0.13u ng=1
xset_lock set_middle kept_out set_foot vss sg13_lv_nmos w=1u l=0.13u ng=1
xset_sae set_foot sae vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xreset_data hold fell_out reset_middle vss sg13_lv_nmos w=1u l=0.13u ng=1
xreset_lock reset_middle kept_outb reset_foot vss sg13_lv_nmos w=1u l=0.13u ng=1
xreset_sae reset_foot sae vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* storage pair, pull-ups weaker than the set and reset stacks
xhold_p hold hold_n vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1
xhold_n hold hold_n vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xhold_bar_p hold_n hold vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1
xhold_bar_n hold_n hold vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1

xq_p q hold_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xq_n q hold_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends output_latch

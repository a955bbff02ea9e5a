* brimatch top level, hand-written
* The leaf cells come from build/xschem/CELL.spice. Wire loads are estimates
* for routing between blocks, in the kit's parasitic capacitor.

* OPEN TOP LEVEL
* SENSE and FB are the inputs that close the matching loop and the idle
* buffer. Benches that break a loop use this level, all others use brimatch.
.subckt brimatch_open VDD VSS IREF UP DN OUT SENSE REP FB IDLE

* BLOCKS
xdrivers UP DN SU_B SI_B SD SI IDLE PBIAS IREF VDD VSS switch_drivers
xbias VDD VSS IREF VBN PBIAS STB STB_B bias_mirrors
xcore VDD VSS PGATE VBN OUT IDLE REP SU_B SI_B SD SI pump_core
xota VDD VSS SENSE REP OUT PGATE IREF PBIAS STB STB_B match_ota
xbuffer VDD VSS OUT FB IDLE IREF PBIAS UP DN idle_buffer

* WIRE LOADS
xwsub SU_B VSS cparasitic c=8f    ; 60 um of Metal2 from drivers to core
xwsib SI_B VSS cparasitic c=8f    ; as SU_B
xwsd SD VSS cparasitic c=8f       ; as SU_B
xwsi SI VSS cparasitic c=8f       ; as SU_B
xwpgate PGATE VSS cparasitic c=8f   ; 50 um, OTA to the core, whose own gate trunk is extracted
xwrep REP VSS cparasitic c=10f    ; 60 um, core to OTA input and Cc
xwvbn VBN VSS cparasitic c=8f     ; 50 um, bias to the core, whose own gate trunk is extracted
xwout OUT VSS cparasitic c=20f    ; pad side, OTA sense and buffer input
xwidle IDLE VSS cparasitic c=15f  ; 100 um, buffer to core
xwidled IDLE VSS cparasitic c=5f  ; 40 um, branch to the drivers' level replicas
xwiref IREF VSS cparasitic c=10f  ; bias to the OTA tails
xwpbias PBIAS VSS cparasitic c=10f  ; bias to the OTA tails
xwpbiasd PBIAS VSS cparasitic c=8f  ; 60 um, branch to the drivers' level bias
xwirefd IREF VSS cparasitic c=8f    ; as PBIAS
xwstb STB VSS cparasitic c=5f     ; bias to the sense bypass
xwstbb STB_B VSS cparasitic c=5f  ; as STB
xwup UP VSS cparasitic c=5f       ; 40 um, branch of UP to the buffer's feed-forward
xwdn DN VSS cparasitic c=5f       ; as UP
.ends brimatch_open

* TOP LEVEL
.subckt brimatch VDD VSS IREF UP DN OUT
xopen VDD VSS IREF UP DN OUT REP REP IDLE IDLE brimatch_open
.ends brimatch

* Diode-tied reference, same match and core
.subckt harvester_diode port vbat vbias vss
xmatch port rf vss lmatch
cpadrf rf vss 0.2p
* both gates and grf tied to mid, no gate drive coil
xcore rf mid mid mid mid vbat vbias vss rectifier_core
xwells mid vbat vss core_wells
.ends harvester_diode

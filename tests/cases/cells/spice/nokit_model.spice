* A device model of no kit on this machine (line 3).
.subckt nokit_model A Y VDD VINT VSS
XMN0 Y A VSS VSS nokit_nmos w=1u l=0.45u
.ends nokit_model

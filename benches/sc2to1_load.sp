* Load of a converter bench: the modulator's common-mode consumers on VMID
.subckt sc2to1_load vmid ph1 ph2 vss iload=1u cload=0.5p vload=0.45 rsw=1k
I1 vmid vss {iload}
VL vl vss {vload}
S1 cl vl ph1 vss load_switch
S2 cl vmid ph2 vss load_switch
C1 cl vss {cload}
.model load_switch sw vt=0.9 vh=0.1 ron={rsw} roff=1e12
.ends

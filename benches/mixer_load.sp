* mixer_load: one mixer transconductor gate, AC-coupled and biased at 0.8 V from the bench's own supplies
.subckt mixer_load in gate drain bias vss
xc in gate sky130_fd_pr__cap_mim_m3_1 W=22 L=22
xr gate bias vss sky130_fd_pr__res_high_po W=0.69 L=42
xm drain gate vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends mixer_load

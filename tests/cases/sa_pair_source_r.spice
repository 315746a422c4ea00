* sa_pair with 20 ohm in series with the source of A
.subckt sa_pair DA DB GA GB S VSS
XA DA GA SA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=4
RSA SA S 20
XB DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=4
XDUMMY0 S VSS S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1
XDUMMY1 S VSS S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1
.ends sa_pair

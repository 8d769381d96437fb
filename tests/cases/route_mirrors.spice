* ----------------------------------------------------------------------
* route_mirrors.spice  two NMOS mirrors joined by the routing helpers
* ----------------------------------------------------------------------
* Mirror A (one output unit of two fingers) feeds the reference of
* mirror B (two output units) through net MID, and the two source straps
* are joined into S. A's row ends on output fingers, so its dummies drain
* on MID.

.subckt t_route_mirrors IN OUT S
XAREF  IN   IN   S  S  sky130_fd_pr__nfet_g5v0d10v5  W=1 L=0.5 m=2
XAOUT  MID  IN   S  S  sky130_fd_pr__nfet_g5v0d10v5  W=1 L=0.5 m=2
XADUM  MID  S    S  S  sky130_fd_pr__nfet_g5v0d10v5  W=1 L=0.5 m=2
XBREF  MID  MID  S  S  sky130_fd_pr__nfet_g5v0d10v5  W=1 L=0.5 m=2
XBOUT  OUT  MID  S  S  sky130_fd_pr__nfet_g5v0d10v5  W=1 L=0.5 m=4
XBDUM  S    S    S  S  sky130_fd_pr__nfet_g5v0d10v5  W=1 L=0.5 m=2
.ends

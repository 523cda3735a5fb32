* rc_load, written by plaxel build from stages.toml
.subckt rc_load node vdd vss
Xn vss node vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4.62
.ends rc_load

* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt ring_nw_w0p39_h0p39 B
.ends ring_nw_w0p39_h0p39

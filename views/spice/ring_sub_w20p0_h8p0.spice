* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt ring_sub_w20p0_h8p0 B
.ends ring_sub_w20p0_h8p0

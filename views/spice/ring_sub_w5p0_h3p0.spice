* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt ring_sub_w5p0_h3p0 B
.ends ring_sub_w5p0_h3p0

* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt ring_sub_w0p51_h1p01 B
.ends ring_sub_w0p51_h1p01

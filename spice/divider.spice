* Feedback divider: divide-by-two, then the programmable counter (N = 2M); FB to the PFD, FBL to the logic
.subckt divider VDD VSS CK M0 M1 M2 M3 FB FBL
xdiv2 VDD VSS CK half div2
xdivcnt VDD VSS half M0 M1 M2 M3 FB FBL divcnt
.ends divider

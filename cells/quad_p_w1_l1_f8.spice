* p-channel input quad, W = 1 um, L = 1 um, eight fingers a device in each of four n-wells:
* MP1 and MP2 top left and bottom right with their wells on S12, MP3 and MP4 top right and
* bottom left with their wells on S34; the end dummies are shorted to their well
.subckt quad_p_w1_l1_f8 D1 D2 D3 D4 G1 G2 G3 G4 S12 S34
XMP1_1 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_2 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_3 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_4 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_5 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_6 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_7 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_8 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_9 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_10 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_11 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_12 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_13 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_14 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_15 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP1_16 D1 G1 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_1 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_2 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_3 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_4 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_5 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_6 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_7 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_8 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_9 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_10 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_11 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_12 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_13 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_14 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_15 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP2_16 D2 G2 S12 S12 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_1 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_2 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_3 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_4 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_5 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_6 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_7 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_8 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_9 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_10 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_11 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_12 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_13 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_14 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_15 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP3_16 D3 G3 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_1 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_2 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_3 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_4 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_5 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_6 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_7 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_8 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_9 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_10 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_11 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_12 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_13 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_14 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_15 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMP4_16 D4 G4 S34 S34 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends

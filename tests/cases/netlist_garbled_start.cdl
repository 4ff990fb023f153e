+ sb=0.265 sd=0.28
.SUBCKT garbled_start A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS garbled_start

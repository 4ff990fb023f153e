* A continuation after a comment line, which would drop sd silently if joined to the comment

.SUBCKT garbled_comment A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265
* stress
+ sd=0.28
.ENDS garbled_comment

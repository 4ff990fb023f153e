* Garbled cells for the CDL reader, one fault a cell

.SUBCKT garbled_model A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28
.ENDS garbled_model

.SUBCKT garbled_width A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=wide l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28
.ENDS garbled_width

.SUBCKT garbled_parameter A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 stretch=2
.ENDS garbled_parameter

.SUBCKT garbled_flavour A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nokit m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28
.ENDS garbled_flavour

.SUBCKT garbled_ends A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28

.SUBCKT garbled_pininfo A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28
.ENDS garbled_pininfo

.SUBCKT case__buf A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XI6 A VGND VNB VPB VPWR net1 / case__inv_1
XI7 net1 VGND VNB VPB VPWR X / case__inv_1
.ENDS case__buf

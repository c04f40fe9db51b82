* edpal_tapvpwrvgnd_1 schematic
.SUBCKT edpal_tapvpwrvgnd_1 VGND VPWR
.ENDS

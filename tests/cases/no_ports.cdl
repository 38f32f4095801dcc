.SUBCKT obc_fill_x1
.ENDS

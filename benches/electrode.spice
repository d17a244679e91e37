.subckt electrode pad solution off=0
rspread pad interface 10k
cdl interface cell 2n
rct interface cell 100meg
voffset cell solution dc {off}
.ends

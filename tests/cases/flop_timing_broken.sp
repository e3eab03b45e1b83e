* A deck whose cell is not defined
xdut CLK D VGND VNB VPB VPWR Q made_up__dff_1
.control
tran 1n 10n
echo runs_end
quit
.endc
.end

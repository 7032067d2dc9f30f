* port lists in the forms the reader must take
.subckt one_line CLK D VGND VNB VPB VPWR Q
.ends

.SUBCKT Upper_Case A B
+ C D
+E
* a comment ends the list
+ F
.ends

.subckt with_params A B W=1 L=0.15
.ends

.subckt params_on_continuation A
+ B L=0.15
+ C
.ends

* ---------------------------------------------------------------------------
* clk_buf.sp  behavioural clock buffer for closing the lane frame
* ---------------------------------------------------------------------------

.subckt clk_buf CKP CKN CK0 CK180 VDD VSS
Bck0 CK0 VSS V = v(VDD)*(v(CKP) > v(CKN) ? 1 : 0)
Bck180 CK180 VSS V = v(VDD)*(v(CKN) > v(CKP) ? 1 : 0)
.ends clk_buf

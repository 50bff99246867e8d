.control
* outputs on a 1 ns grid for the code read-back
linearize v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

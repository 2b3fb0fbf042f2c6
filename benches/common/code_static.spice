* ============================================================================
* code_static.spice  fixed bank code for the harness
* ============================================================================
.param code = 8
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}

* ----------------------------------------------------------------------------
* Code lines behind the buf_8 output resistance of their level
* ----------------------------------------------------------------------------
vs_b0    s_b0  0   {vdd * bit0}
vs_b1    s_b1  0   {vdd * bit1}
vs_b2    s_b2  0   {vdd * bit2}
vs_b3    s_b3  0   {vdd * bit3}
rdrv_b0  s_b0  b0  {r_buf8_down + (r_buf8_up - r_buf8_down) * bit0}
rdrv_b1  s_b1  b1  {r_buf8_down + (r_buf8_up - r_buf8_down) * bit1}
rdrv_b2  s_b2  b2  {r_buf8_down + (r_buf8_up - r_buf8_down) * bit2}
rdrv_b3  s_b3  b3  {r_buf8_down + (r_buf8_up - r_buf8_down) * bit3}

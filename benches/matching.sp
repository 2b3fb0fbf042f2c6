maid duty cycle under mismatch, code 8 locked at twice its own frequency
* ============================================================================
* matching.sp  duty cycle at code 8 under mismatch
* ============================================================================
.param span = 0
.include benches/common/lockrange_body.spice
.end

maid lock range at code 8, 2.5% either side of centre
* ============================================================================
* lockrange.sp  lock at code 8, 2.5 % either side
* ============================================================================
.param span = 0.025
.include benches/common/lockrange_body.spice
.end

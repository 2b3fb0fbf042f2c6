maid wide lock range at code 8, 5% either side of centre
* ============================================================================
* lockwide.sp  lock at code 8, 5 % either side
* ============================================================================
.param span = 0.05
.include benches/common/lockrange_body.spice
.end

maid drawn core lock range at code 8, 2.5% either side of centre
* ============================================================================
* core_lockrange.sp  lock at code 8, 2.5 % either side, on the extracted core
* ============================================================================
* The same measurement as benches/lockrange.sp. signoff supplies maid_core
* (extracted); the five undrawn blocks come from their schematics here,
* since signoff/maid_core.toml lists maid_core alone.
.param span = 0.025
.include spice/maid_ctlbuf.spice
.include spice/maid_injbuf.spice
.include spice/maid_outbuf.spice
.include spice/maid_railsel.spice
.include spice/maid_tspc16.spice
.include benches/common/lockrange_body.spice
.end

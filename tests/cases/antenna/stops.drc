# ============================================================================
# stops.drc  antenna deck stand-in that stops with an error
# ============================================================================

raise "rule table missing"

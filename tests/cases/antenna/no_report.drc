# ============================================================================
# no_report.drc  antenna deck stand-in that writes no report
# ============================================================================

source($input, $topcell)

# ============================================================================
# empty_report.drc  antenna deck stand-in whose report holds no rules
# ============================================================================

source($input, $topcell)
report("antenna rules", $report)

# ============================================================================
# garbled_report.drc  antenna deck stand-in that writes a garbled report
# ============================================================================

File.write($report, "<report-database><categories><category>")

"""Layout check of centroids and rings"""

from vestile.check.layout import CheckError, Report, check, format_report, main_check

__all__ = ["CheckError", "Report", "check", "format_report", "main_check"]

# PRE_CTS hook: CTS reconnects clock pins, which a do-not-touch instance refuses (ODB-0370).
set gt_keep 0
source [file join [file dirname [info script]] keep_gt.tcl]
unset gt_keep

library (report_test_tt_025C) { }

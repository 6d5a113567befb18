library (report_test_tt_025C_g1s_12) { }

* resistor mismatch of a test kit
.model res_rppd r3_cmc
+rsh=260
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01

* Duty-cycle corrector

.subckt duty_corrector CKB CKBN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP_CLK EN CLK_OUT DUTY_HI VDD VSS
Xdriver CKB CKBN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN CLK_OUT VDD VSS duty_trim_driver
Xsensor CLK_OUT average average_n VDD VSS duty_sensor
Xcomparator average average_n CMP_CLK DUTY_HI VDD VSS duty_comparator
.ends duty_corrector

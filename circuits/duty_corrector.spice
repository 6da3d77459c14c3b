* Duty-cycle corrector

.subckt duty_corrector CKB CKBN THERM7N THERM6N THERM5N THERM4N THERM3N THERM2N THERM1N FINE3 FINE2 FINE1 FINE0 CMP_CLK CLK_OUT DUTY_HI VDD VSS
Xdriver CKB CKBN THERM7N THERM6N THERM5N THERM4N THERM3N THERM2N THERM1N FINE3 FINE2 FINE1 FINE0 CLK_OUT VDD VSS duty_trim_driver
Xsensor CLK_OUT average average_n VDD VSS duty_sensor
Xcomparator average average_n CMP_CLK DUTY_HI VDD VSS duty_comparator
.ends duty_corrector

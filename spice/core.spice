.subckt core ELEC SNK0 SNK1 SNK2 SNK3 SNK4 SRC0 SRC1 SRC2 SRC3 SRC4 EN_SNK EN_SRC REPD_SNK REPD_SRC VREF_SNK VREF_SRC IB_SERVO_SNK IB_REF_SNK IB_SERVO_SRC IB_REF_SRC PD PDB VDD GND
xsink ELEC SNK0 SNK1 SNK2 SNK3 SNK4 EN_SNK REPD_SNK VREF_SNK IB_SERVO_SNK IB_REF_SNK PD PDB VDD GND sink_driver
xsource ELEC SRC0 SRC1 SRC2 SRC3 SRC4 EN_SRC REPD_SRC VREF_SRC IB_SERVO_SRC IB_REF_SRC PD PDB VDD GND source_driver
.ends core

* a capacitor from each amplifier input of stage1_core to its output, in parallel with Cf
.param feedback=2.5f
cfeedbackp ampinp_stage1 voutp_stage1 {feedback}
cfeedbackn ampinn_stage1 voutn_stage1 {feedback}

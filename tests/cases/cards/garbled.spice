* Card change case: made-up definitions that a derived card refuses
.subckt case_split d g s b
Mcase_split d g s b case_split_model l = 1 w = 1
.model case_split_model nmos level = 54 vth0 =
+ 0.4
.ends case_split

.subckt case_word d g s b
Mcase_word d g s b case_word_model l = 1 w = 1
.model case_word_model nmos level = 54 vth0 = 0.4.5
.ends case_word

.subckt case_fine d g s b
Mcase_fine d g s b case_fine_model l = 1 w = 1
.model case_fine_model nmos level = 54 vth0 = 0.5
.ends case_fine

* The cells of bench noise
* alykvco_core, extracted by the project

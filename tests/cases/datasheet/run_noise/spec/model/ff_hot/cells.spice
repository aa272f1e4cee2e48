* The cells of bench model
* zvs_core, extracted by Magic

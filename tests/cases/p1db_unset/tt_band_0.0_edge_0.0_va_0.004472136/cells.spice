* The cells of bench conv
* lna, extracted by Magic
* tank, extracted by Magic
* mixer
* tia
* bias

# requests that jeslad size must refuse, each with the words its error must hold

[[case]]
about = "one bit leaves no ladder under a thermometer bit"
options = ["--bits", "1", "--therm", "1"]
says = "--bits 1"

[[case]]
about = "more bits than the tool sizes"
options = ["--bits", "15", "--therm", "3"]
says = "--bits 15"

[[case]]
about = "no thermometer bits"
options = ["--bits", "10", "--therm", "0"]
says = "--therm 0"

[[case]]
about = "every bit thermometer-coded"
options = ["--bits", "4", "--therm", "4"]
says = "--therm 4"

[[case]]
about = "VREF just under its rated lowest"
options = ["--bits", "10", "--therm", "3", "--vref", "1.39"]
says = "outside the rated"

[[case]]
about = "VREF just over the highest vdd"
options = ["--bits", "10", "--therm", "3", "--vref", "1.99"]
says = "outside the rated"

[[case]]
about = "no load"
options = ["--bits", "10", "--therm", "3", "--load", "0"]
says = "--load"

[[case]]
about = "a negative DNL row"
options = ["--bits", "10", "--therm", "3", "--dnl", "-0.5"]
says = "--dnl"

[[case]]
about = "an INL row that is not a number"
options = ["--bits", "10", "--therm", "3", "--inl", "nan"]
says = "--inl"

[[case]]
about = "a block name with a path in it"
options = ["--bits", "10", "--therm", "3", "--name", "../dac10"]
says = "block name"

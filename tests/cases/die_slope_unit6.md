# a slope view stating another load unit (test input)

Unit: 6 inv_1 input(s) a fanout step.

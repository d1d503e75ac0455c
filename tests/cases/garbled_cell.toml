name = "broken"
footprint = "broken"
[ff
state = "IQ"

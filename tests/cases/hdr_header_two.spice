* slow
.temp -20
.temp 85

* RISE COUNT
* Rising edges of a 0/1 vector. The mean times the length carries rounding,
* so it is rounded to a whole count.
.control
define rise_count(x) floor(mean(x[1,length(x)-1] gt x[0,length(x)-2]) * (length(x)-1) + 0.5)
.endc

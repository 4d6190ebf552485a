gusq untrimmed phase error, launched in the stated sequence

.param set_code=4 set_vtune=0.6 i_first=1 stop=35n
.include benches/running.inc

* a loop filter holds VTUNE at RF
cfilter vtune 0 10p

* The kicks start both cores near their locked phases, so mismatch's error
* is there within the first 10 ns; what is left settles with a time
* constant of about 11 ns and amounts to a few hundredths of a degree. Over
* the 30 samples at tt (extracted core, 60 ns runs of the clean-clone CI at
* commit 7e1c064) the 20-30 ns window read at most 0.024 degrees below the
* 50-60 ns one, and moved at most 0.035 degrees from the 10-20 ns one. On
* the extraction with every block drawn one sample (4.74 degrees, clean-clone
* CI at commit dc66aeb) still moved 0.052 degrees between those windows, so
* the run lasts 35 ns and reads 25-35 ns; the post script refuses a sample
* whose error moves by more than 0.05 degrees (1 % of the limit) from the
* 10 ns before.

.include benches/settled.inc

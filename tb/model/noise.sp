* receiver front end noise
.include $ROOT/tb/model/front_end.inc

* The restorer sits at its balance point, where a marginal half-symbol is decided.
.control
set num_threads=1
noise v(xcore.xrestore_a, xcore.xrestore_b) vrail dec 20 10k 10g 1
print all > noise_summary.txt
setplot noise2
print onoise_total
.endc
.end

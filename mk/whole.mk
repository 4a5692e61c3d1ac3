# Whole-circuit cases too long for CI. Each writes its table into doc/records/, misses too.

RECORD := python3 benches/record.py

.PHONY: step-check speed-ends restart-starts pulses
step-check: build
	@echo "Maximum step halved at typ and fast_hot: four whole-circuit runs, about 70 min of CPU"
	$(RECORD) --pairs doc/records/step_check.rst "Maximum time step halved" \
	  fcr_110k:typ fcr_110k:typ:maxstep=2.5n fcr_110k:fast_hot fcr_110k:fast_hot:maxstep=2.5n

speed-ends: build
	@echo "Both speed ranges at their ends, typ: four whole-circuit runs, about 30 min of CPU"
	$(RECORD) doc/records/speed_ends.rst "Ends of the speed ranges" \
	  fcr_80k:typ fcr_80k:typ:freq=110k fcr_110k:typ fcr_110k:typ:freq=130k

restart-starts: build
	@echo "Restart from three starts at every corner: nine whole-circuit runs, about 70 min of CPU"
	$(RECORD) --columns restart_us,vrect_min_v,terminal_max_v,flips_last_cycle,soa_hv_v,cpu_s \
	  doc/records/restart_starts.rst "Restart by the idle timer" \
	  $(foreach corner,typ slow_cold fast_hot,fcr_restart:$(corner):t_stop=50u \
	    fcr_restart:$(corner):t_stop=50u,vb0=2 fcr_restart:$(corner):t_stop=50u,vr0=1.7,hold_ohm=1e12)

pulses: build
	@echo "RSTN and FLIP_EN low for 2 us in mid-flip at slow_cold, against the undisturbed run: about 25 min of CPU"
	$(RECORD) doc/records/pulses.rst "Control pulses in mid-flip" \
	  fcr_110k:slow_cold:cycles=5 fcr_110k:slow_cold:cycles=5,rstn_low=5.9u,rstn_high=7.9u \
	  fcr_110k:slow_cold:cycles=5,flip_en_low=5.9u,flip_en_high=7.9u

.PHONY: crossings
crossings: build
	@echo "Each block's shortest bench at slow process and 70 C, and at fast process, 70 C and 1.08 V: about 40 min of CPU"
	$(RECORD) --columns span_mv,blank_min_ns,set_delay_max_ns,requests,t_start_us,err_max_pct,soa_hv_v,drv_hv_v,drv_lv_v,trip_v,hyst_mv,p_uw \
	  doc/records/crossings.rst "Block benches at the crossings of the ranges" \
	  $(foreach bench,cmp_trim rect_blank bias_start array_phase boot_switch ovd_sweep seq_power,\
	    $(bench):slow_cold:temp=70 $(bench):fast_hot:vdd=1.08)

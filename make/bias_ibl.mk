# LNA bias current, outside signoff

BIAS_IBL_BUILD   := build/bias_ibl
BIAS_IBL_KIT     := $(PDK_ROOT)/sky130A/libs.tech/combined
BIAS_IBL_CORNERS := tt:tt:nom:typical:25:1.5 slow_cold:ss:high:high:-40:1.42 fast_hot:ff:low:low:85:1.58

.PHONY: bias-ibl

# Run benches/bias_ibl.sp on the schematic at each corner, one after another
# Each deck gets the header that signoff writes for the corner (models, res and cap
# corners, seed, temperature and supply) between its title and its body.
bias-ibl:
	@for entry in $(BIAS_IBL_CORNERS); do \
	    set -- $$(echo $$entry | tr : ' '); corner=$$1; fet=$$2; res=$$3; rescap=$$4; temp=$$5; vdd=$$6; \
	    dir=$(BIAS_IBL_BUILD)/$$corner; mkdir -p $$dir; \
	    echo "bias-ibl: simulating $$corner ($$fet, $$temp C, $$vdd V)"; \
	    printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > $$dir/.spiceinit; \
	    { head -n 1 benches/bias_ibl.sp; \
	      echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	      for file in continuous/parameters_fet_$$fet continuous/parameters_res_$$res continuous/parameters_cap_$$res \
	              continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	              continuous/models_resistors continuous/models_capacitors corners/$$fet corners/$$fet/specialized_cells \
	              rescap/res_$${rescap}__cap_$$rescap rescap/res_$${rescap}__cap_$${rescap}__lin; do \
	          echo ".include $(BIAS_IBL_KIT)/$$file.spice"; \
	      done; \
	      echo ".option seed=1"; echo ".temp $$temp"; echo ".param vdd=$$vdd"; \
	      tail -n +2 benches/bias_ibl.sp; } > $$dir/run.sp; \
	    SPICE_USERINIT_DIR=$$dir ngspice -b $$dir/run.sp > $$dir/run.log 2>&1 \
	        || { tail -n 20 $$dir/run.log; exit 1; }; \
	    ! grep -i "^error" $$dir/run.log || exit 1; \
	    grep -E "^(ibl_ua|ibl_gate_v|ibl_ratio|ibl_pd_na) " $$dir/run.log | sed "s/^/bias-ibl: $$corner /"; \
	done

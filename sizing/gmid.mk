export PDK_ROOT ?= /opt/pdk
# the kit is fixed, whatever PDK the shell carries
export PDK := ihp-sg13g2

OUT := build/gmid
CURVES := $(OUT)/gmid_nmos.csv $(OUT)/gmid_pmos.csv $(OUT)/early_nmos.csv $(OUT)/early_pmos.csv

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(CURVES)

$(OUT)/.spiceinit: $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
	@mkdir -p $(@D)
	cp $< $@

# wrdata appends, so old tables are removed before each run
$(OUT)/gmid_nmos.txt $(OUT)/gmid_pmos.txt &: sizing/gmid.sp $(OUT)/.spiceinit
	rm -f $(OUT)/gmid_nmos.txt $(OUT)/gmid_pmos.txt
	cd $(OUT) && ngspice -b $(CURDIR)/sizing/gmid.sp > gmid.log 2>&1
	@! grep -qi error $(OUT)/gmid.log || { echo "ngspice error, see $(OUT)/gmid.log"; exit 1; }

$(OUT)/early_nmos.txt $(OUT)/early_pmos.txt &: sizing/early.sp $(OUT)/.spiceinit
	rm -f $(OUT)/early_nmos.txt $(OUT)/early_pmos.txt
	cd $(OUT) && ngspice -b $(CURDIR)/sizing/early.sp > early.log 2>&1
	@! grep -qi error $(OUT)/early.log || { echo "ngspice error, see $(OUT)/early.log"; exit 1; }

$(OUT)/gmid_%.csv: $(OUT)/gmid_%.txt
	awk 'BEGIN { print "l_um,vgs_v,id_wl_a,gm_id_per_v" } $$1 ~ /^[-0-9]/ { print $$2 "," $$3 "," $$4 "," $$5 }' $< > $@

$(OUT)/early_%.csv: $(OUT)/early_%.txt
	awk 'BEGIN { print "l_um,stack,vgs_v,gm_id_per_v,va_v" } $$1 ~ /^[-0-9]/ { print $$2 "," $$3 "," $$4 "," $$5 "," $$6 }' $< > $@

clean:
	rm -rf $(OUT)

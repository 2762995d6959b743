# The platform's slow liberty files as its config.mk defines them: `make -f wc_libs.mk PLATFORM_DIR=...`
# prints WC_NLDM_LIB_FILES on the first line and WC_NLDM_DFF_LIB_FILE on the second.
include $(PLATFORM_DIR)/config.mk

print:
	@echo $(WC_NLDM_LIB_FILES)
	@echo $(WC_NLDM_DFF_LIB_FILE)

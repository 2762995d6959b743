# The platform's WC_NLDM_LIB_FILES and WC_NLDM_DFF_LIB_FILE, one line each
include $(PLATFORM_DIR)/config.mk

print:
	@echo $(WC_NLDM_LIB_FILES)
	@echo $(WC_NLDM_DFF_LIB_FILE)

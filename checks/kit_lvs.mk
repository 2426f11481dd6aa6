# keep the including Makefile's default goal, even when this is included first
kit_lvs_goal := $(.DEFAULT_GOAL)

KIT_LVS_CELLS ?= hbt_pair hbt_pair_n4 hbt_pair_n16_nx2 hbt_pair_n36 \
	gilbert_quad gilbert_quad_m1 gilbert_quad_m4 gilbert_quad_m2_nx3
KIT_LVS_PENDING ?= signoff/pending

.PHONY: kit-lvs kit-lvs-test

# pending rows are read as the sign-off tool reads them, so the first word
# is the key and only * is special (kit_lvs:* covers every cell)
KIT_LVS_COVERED = awk -v name="kit_lvs:$$cell" ' \
	function covers(pattern, text,    count, parts, i, at, last) { \
		count = split(pattern, parts, "*"); \
		if (count == 1) return pattern == text; \
		if (substr(text, 1, length(parts[1])) != parts[1]) return 0; \
		text = substr(text, length(parts[1]) + 1); \
		for (i = 2; i < count; i++) { \
			at = index(text, parts[i]); \
			if (at == 0) return 0; \
			text = substr(text, at + length(parts[i])); \
		} \
		last = parts[count]; \
		return length(text) >= length(last) && substr(text, length(text) - length(last) + 1) == last; \
	} \
	/^[ \t]*\#/ || NF == 0 { next } \
	covers($$1, name) { found = 1 } \
	END { exit !found }' $(KIT_LVS_PENDING)

# one deck run at a time, and every cell is run before the target fails
kit-lvs:
	@passed=0; pending=0; failed=0; \
	for cell in $(KIT_LVS_CELLS); do \
		if bash checks/kit_lvs.sh $$cell; then \
			passed=$$((passed + 1)); \
		elif [ -f $(KIT_LVS_PENDING) ] && $(KIT_LVS_COVERED); then \
			echo "kit_lvs $$cell: miss is pending in $(KIT_LVS_PENDING)"; \
			pending=$$((pending + 1)); \
		else \
			failed=$$((failed + 1)); \
		fi; \
	done; \
	echo "kit_lvs: $$passed passed, $$failed failed, $$pending pending"; \
	test $$failed -eq 0

kit-lvs-test:
	bash tests/kit_lvs.test

.DEFAULT_GOAL := $(kit_lvs_goal)

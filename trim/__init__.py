"""ilmcap trim procedure."""

from .procedure import (BITS, LOAD_A, OUTPUT_LIMITS_V, STEP_LIMITS_V, TARGET_V, TEMP_C, VIN_V, TrimError,  # noqa: F401
                        check_code, check_output, check_outputs, search)

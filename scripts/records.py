"""Loop model record settings."""

CODES = tuple(range(8))
RUN_AFTER_RELEASE = 3e-6
LOCK_LIMIT_PPM = 100.0

# Reference frequency step on the trimmed band
STEP_AT = 20e-6
STEP_PPM = 100.0
STEP_WATCH = 20e-6
STEP_TOLERANCE_PPM = 10.0

# A spur run counts only when its last 10 cycles end within the lock limit
SPUR_LOCK_PPM = LOCK_LIMIT_PPM

# Last line of a records log that ran to the end
DONE = "records: every record written"

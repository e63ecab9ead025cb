# bit180 behavioural model

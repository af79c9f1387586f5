* test case: stands for the core's extraction

.PHONY: logic

logic:
	sh tb/run.sh

These three files were cut from the reports of one run of `flow/run.py`: the timing metrics of `6_report.json`, the violation count of `5_2_route.json` and the Liberty lines of `6_report.log`, with the kit's path written as `$PDK_ROOT`.

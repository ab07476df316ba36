* a stand-in for a bench deck of the report.json tests
.end

# Studies of single design questions
